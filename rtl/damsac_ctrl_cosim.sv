// ----------------------------------------------------------------------------
// damsac_ctrl_cosim.sv   single-vector wrapper for d_cosim
// ----------------------------------------------------------------------------

// vlnggen sorts ports by name, so the controller is seen through one input
// and one output vector. Port 0 of each d_cosim vector is the MSB.
//
// | Vector bits   | Signal                                                       |
// |---------------|--------------------------------------------------------------|
// | ins[6]        | clk                                                          |
// | ins[5]        | rst_n                                                        |
// | ins[4]        | comp                                                         |
// | ins[3:0]      | bits[3:0]                                                    |
// | outs[23:13]   | pre phi_s az ug attach conv phi_1 phi_2 phi_2a phi_2s strobe |
// | outs[12:1]    | code[11:0]                                                   |
// | outs[0]       | valid                                                        |

module damsac_ctrl_cosim (
  input  logic [6:0]  ins,
  output logic [23:0] outs
);

  damsac_ctrl ctrl (
    .clk    (ins[6]),
    .rst_n  (ins[5]),
    .comp   (ins[4]),
    .bits   (ins[3:0]),
    .pre    (outs[23]),
    .phi_s  (outs[22]),
    .az     (outs[21]),
    .ug     (outs[20]),
    .attach (outs[19]),
    .conv   (outs[18]),
    .phi_1  (outs[17]),
    .phi_2  (outs[16]),
    .phi_2a (outs[15]),
    .phi_2s (outs[14]),
    .strobe (outs[13]),
    .code   (outs[12:1]),
    .valid  (outs[0])
  );

endmodule
