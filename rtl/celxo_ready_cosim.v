// vlnggen reorders ports, so the co-simulation sees one vector each way
module celxo_ready_cosim (
  input  [4:0] din,
  output [1:0] dout
);

  celxo_ready ready_logic (
    .clk_raw  (din[4]),
    .amp_ok   (din[3]),
    .amp_held (din[2]),
    .en       (din[1]),
    .run      (din[0]),
    .clk_out  (dout[1]),
    .ready    (dout[0])
  );

endmodule
