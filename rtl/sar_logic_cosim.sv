// Single-vector wrapper of sar_logic for ngspice d_cosim, whose port order vlnggen does not keep.

module sar_logic_cosim (
  input  logic [5:0]  inputs,
  output logic [26:0] outputs
);

  sar_logic logic_core (
    .CLK     (inputs[0]),
    .RST_N   (inputs[1]),
    .TRIM    (inputs[3:2]),
    .DEC     (inputs[4]),
    .RDY     (inputs[5]),
    .CODE    (outputs[9:0]),
    .CMP_EN  (outputs[10]),
    .TRACK   (outputs[11]),
    .TOP     (outputs[12]),
    .DRV_EN  (outputs[13]),
    .DOUT    (outputs[23:14]),
    .DONE    (outputs[24]),
    .SAMPLE  (outputs[25]),
    .DEC_OUT (outputs[26])
  );

endmodule
