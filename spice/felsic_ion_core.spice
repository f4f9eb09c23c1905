* felsic-ion core: the leaf blocks, the integrating capacitor, the controller and estimated wire loads
.subckt felsic_ion_core avdd avss dvdd dvss clk rst_n run iin vref trim0 trim1 trim2 trim3 trim4
+ code0 code1 code2 code3 code4 code5 code6 code7 valid ovr

* BIAS
xbias avdd avss vcm ready_hv ib_ota ib_cmp ib_dump ib_ref bias

* INTEGRATOR
xota avdd avss vcm sum vint ib_ota integrator_ota
* 3.2 pF: 46.15 um square at 1.5 fF/um2 plus its edge; top plate on sum
xcint sum vint cap_cmim w=46.15u l=46.15u m=1

* COMPARATOR
xcmp avdd avss vint vcm clk_hv cmp_hv ib_cmp comparator

* DUMP BUFFER AND REFERENCE
* The dump buffer follows sum, not vcm: a sensor that leaves dump for sum then carries only the
* buffer's own offset into sum (its capacitance times dump - sum is most of the pedestal's spread)
xdump avdd avss sum dump ib_dump dump_buffer
xref avdd avss dvdd vref trim0 trim1 trim2 trim3 trim4 isink ib_ref ref_gate ref_gate reference

* STEERING
* the pedestal packet is CP x vref (steering.sch)
xsteer avdd avss iin isink sum dump vint up_hv dn_hv rst_hv pre_hv vref steering

* COMPARATOR CLOCK GATE: the kit's latch-based gate passes the clock pulse of clock m only if cmp_en
* was high at the end of clock m-1, so the comparator and its level_up switch only in the clocks whose
* decision the controller reads; between them the comparator holds its last decision statically
xcg clk_cmp clk cmp_en dvdd dvss sg13g2_lgcp_1

* LEVEL SHIFTERS, held low by one shared dvdd-present detector while dvdd is absent
xdet dvdd avdd avss nodvdd dvdd_detect
xlu_clk dvdd avdd avss clk_cmp clk_hv clk_hvb nodvdd level_up
xlu_up dvdd avdd avss up up_hv up_hvb nodvdd level_up
xlu_dn dvdd avdd avss dn dn_hv dn_hvb nodvdd level_up
xlu_rst dvdd avdd avss rst rst_hv rst_hvb nodvdd level_up
xlu_pre dvdd avdd avss pre pre_hv pre_hvb nodvdd level_up
xld_cmp avdd dvdd avss cmp_hv cmp level_down
xld_ready avdd dvdd avss ready_hv ready level_down

* CONTROLLER
xctl dvdd dvss clk rst_n run cmp ready up dn rst pre code0 code1 code2 code3 code4 code5 code6 code7
+ valid ovr cmp_en controller

* WIRE LOADS
* Estimated from a floorplan of about 150 um x 120 um at 0.1 fF/um of Metal2 to substrate, with
* sum and vint kept short beside Cint.
xw_sum sum avss cparasitic c=30f
xw_vint vint avss cparasitic c=40f
xw_vcm vcm avss cparasitic c=60f
xw_dump dump avss cparasitic c=30f
xw_isink isink avss cparasitic c=20f
xw_iin iin avss cparasitic c=20f
xw_clk clk_hv avss cparasitic c=30f
xw_cmp cmp_hv avss cparasitic c=15f
xw_up up_hv avss cparasitic c=20f
xw_dn dn_hv avss cparasitic c=20f
xw_rst rst_hv avss cparasitic c=15f
xw_pre pre_hv avss cparasitic c=10f
xw_nodvdd nodvdd avss cparasitic c=30f
* the level_up outputs that no block reads end in a short stub of their own, as drawn
xw_clk_hvb clk_hvb avss cparasitic c=3f
xw_up_hvb up_hvb avss cparasitic c=3f
xw_dn_hvb dn_hvb avss cparasitic c=3f
xw_rst_hvb rst_hvb avss cparasitic c=3f
xw_pre_hvb pre_hvb avss cparasitic c=3f
* dvdd side, level_down to the controller's first gates (their inputs are in the controller's netlist)
xw_clk_lv clk avss cparasitic c=20f
xw_cmp_lv cmp avss cparasitic c=10f
xw_ready_lv ready avss cparasitic c=10f
xw_cmp_en cmp_en avss cparasitic c=5f
xw_clk_cmp clk_cmp avss cparasitic c=5f
.ends felsic_ion_core
