import subprocess
import sys

import pytest

from felsic_ion.area import device_area, netlist_area
from felsic_ion.waveform import WaveformError


def test_known_areas_of_a_transistor_a_capacitor_and_a_resistor():
    # 2 um x (10 um + 1 um) = 22 um2, twice; 20 x 20 um; 0.5 x 100 um
    assert device_area("XM1 d g s b sg13_hv_nmos w=2u l=10u ng=1 m=2") == pytest.approx(44e-12)
    assert device_area("XC1 a b cap_cmim w=20u l=20u m=1") == pytest.approx(400e-12)
    assert device_area("XR1 a b b rppd w=5e-07 l=1e-04 m=1 b=9") == pytest.approx(50e-12)


def test_width_and_length_are_not_swapped():
    assert device_area("XM1 d g s b sg13_hv_pmos w=1u l=40u") == pytest.approx(41e-12)
    assert device_area("XM1 d g s b sg13_hv_pmos w=40u l=1u") == pytest.approx(80e-12)


def test_continuations_subcircuit_calls_and_other_lines():
    text = ".subckt a x y\nXM1 d g s b sg13_lv_nmos\n+ w=1u l=1u\nxu1 a b level_up\nR1 a b 1k\n.ends\n"
    assert netlist_area(text) == pytest.approx(2e-12)


def test_garbled_or_missing_sizes_fail():
    with pytest.raises(WaveformError):
        device_area("XM1 d g s b sg13_hv_nmos w=two l=1u")
    with pytest.raises(WaveformError):
        device_area("XM1 d g s b sg13_hv_nmos w=1u")


def test_command_counts_copies_and_fails_on_a_missing_file(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("XM1 d g s b sg13_hv_nmos w=2u l=9u m=1\n")
    done = subprocess.run([sys.executable, "-m", "felsic_ion.area", f"{netlist}:3"], capture_output=True, text=True)
    assert done.returncode == 0
    assert "cell_device_um2 = 60" in done.stdout
    assert "estimate_um2 = 180" in done.stdout
    done = subprocess.run([sys.executable, "-m", "felsic_ion.area", str(tmp_path / "none.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
