// Yosys's carry-lookahead unit ($lcu, inside each $alu) as a ripple carry, for synth -extra-map:
// each carry is G | P & the carry below it, so that extract_fa finds a full adder at every bit.
// The name sorts before Yosys's own _90_lcu_brent_kung, so techmap takes this module in its place.
(* techmap_celltype = "$lcu" *)
module _80_lcu_ripple (P, G, CI, CO);
  parameter WIDTH = 2;
  (* force_downto *)
  input [WIDTH-1:0] P, G;
  input CI;
  (* force_downto *)
  output [WIDTH-1:0] CO;

  genvar i;
  generate for (i = 0; i < WIDTH; i = i + 1) begin : stage
    if (i == 0) begin
      assign CO[0] = G[0] | (P[0] & CI);
    end else begin
      assign CO[i] = G[i] | (P[i] & CO[i-1]);
    end
  end endgenerate
endmodule
