module ladvane_model (
  input  logic [3:0] hi, lo, rp, rn
  output real        vout
);
endmodule
