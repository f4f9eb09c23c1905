// Real-number model of the felsic-ion channel around its own controller (rtl/controller.sv).
`timescale 1ns/1ps
module felsic_ion_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       ready,   // bias settled (the bias block's start-up)
  input  logic [4:0] trim,
  input  real        iin,     // sensor current into the iin pin, A
  output logic [7:0] code,
  output logic       valid,
  output logic       ovr,
  output logic       up,
  output logic       dn,
  output logic       rst,
  output logic       pre,
  output logic       cmp,
  output logic       cmp_en,
  output real        vint,    // integrator output, V
  output real        iref     // reference current at the trim code, A
);

  // PARAMETERS, from the corner's block runs (felsic_ion.model writes the file; +model_params=FILE)
  real iref_code [0:31];   // reference sink at each trim code, A
  real cint;               // integrating capacitor, F
  real vcm;                // integrator's virtual ground, V
  real cmp_offset;         // comparator trip point above vcm, V
  real cmp_delay;          // sampling edge to cmp at the controller, s
  real pedestal;           // charge into sum at each run-up's start, C

  initial begin : read_parameters
    string path, name, tail;
    integer file, found, index;
    real value;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "felsic_ion_model: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "felsic_ion_model: cannot open %s", path);
    for (index = 0; index < 32; index++) iref_code[index] = -1.0;
    cint = -1.0; vcm = -1.0; cmp_offset = 1e9; cmp_delay = -1.0; pedestal = 1e9;
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %f\n", name, value);
      if (found != 2) $fatal(1, "felsic_ion_model: a garbled line in %s", path);
      if (name.substr(0, 4) == "iref_") begin
        tail = name.substr(5, name.len() - 1);
        index = tail.atoi();
        if (index < 0 || index > 31) $fatal(1, "felsic_ion_model: %s in %s is no trim code", name, path);
        iref_code[index] = value;
      end else if (name == "cint") cint = value;
      else if (name == "vcm") vcm = value;
      else if (name == "cmp_offset") cmp_offset = value;
      else if (name == "cmp_delay") cmp_delay = value;
      else if (name == "pedestal") pedestal = value;
      else $fatal(1, "felsic_ion_model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
    for (index = 0; index < 32; index++)
      if (!(iref_code[index] > 0)) $fatal(1, "felsic_ion_model: no reference current for trim code %0d", index);
    if (!(cint > 0) || !(vcm > 0) || !(cmp_delay >= 0) || cmp_offset == 1e9 || pedestal == 1e9)
      $fatal(1, "felsic_ion_model: %s lacks cint, vcm, cmp_offset, cmp_delay or pedestal", path);
    vint = vcm;
  end

  // CONTROLLER
  controller control (
    .clk(clk), .rst_n(rst_n), .run(run), .cmp(cmp), .ready(ready),
    .up(up), .dn(dn), .rst(rst), .pre(pre), .cmp_en(cmp_en), .code(code), .valid(valid), .ovr(ovr)
  );

  assign iref = iref_code[trim];

  // COMPARATOR CLOCK GATE: sg13g2_lgcp_1 latches cmp_en while clk is low. The controller opens it
  // for the last three run-up clocks and for the run-down; this comparator has no memory, so the two
  // decisions before the run-up's own leave its cmp unchanged at the edge that the dn flop reads.
  logic gate_open;
  always @(posedge clk) gate_open <= cmp_en;

  // INTEGRATOR
  // Between two clock edges the switches hold still, so vint moves linearly:
  //   dvint/dt = (Iref dn - Iin up) / Cint,   vint = vcm while rst closes the switch across Cint.
  // The switches' states are read at the edge, before the controller's flops update them.
  realtime last_edge = 0;

  always @(posedge clk or negedge clk) begin : integrate
    real span;
    span = ($realtime - last_edge) * 1e-9;
    last_edge = $realtime;
    if (rst) vint = vcm;
    else     vint = vint + ((dn ? iref : 0.0) - (up ? iin : 0.0)) * span / cint;
    if (!clk && gate_open) decide(vint > vcm + cmp_offset);
  end

  // PEDESTAL: the packet precharged while pre is high and shared onto sum as the run-up begins
  always @(posedge up) vint = vint - pedestal / cint;

  // COMPARATOR: samples vint against its trip point at the gated clock's falling edge, in the
  // integrator's step above, once vint has moved to that edge; the decision reaches the controller
  // cmp_delay later and holds until the next gated edge
  initial cmp = 1'b0;

  task automatic decide(input logic above);
    cmp <= #(cmp_delay * 1e9) above;
  endtask

endmodule
