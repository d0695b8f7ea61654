// Wake sequencer that raises bias_en, core_en and ready in turn while en is high.
module swo_seq #(
  parameter int CORE_CYCLES  = 1,  // bias_en to core_en
  parameter int READY_CYCLES = 4   // bias_en to ready
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  output logic bias_en,
  output logic core_en,
  output logic bias_hold,
  output logic ready
);

  if (READY_CYCLES < 1 || CORE_CYCLES < 0 || CORE_CYCLES > READY_CYCLES) begin : bad_counts
    $error("swo_seq needs READY_CYCLES >= 1 and 0 <= CORE_CYCLES <= READY_CYCLES");
  end

  // Bit k is set once en has been high for k + 1 edges in a row. Every output is a
  // flop of this chain, so the analog enables never see a decode glitch.
  logic [READY_CYCLES:0] stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      stage <= '0;
    else if (!en)
      stage <= '0;
    else
      stage <= {stage[READY_CYCLES-1:0], 1'b1};

  // bias_hold is a flop of its own, high from bias_en until one edge after core_en, so
  // it never glitches when en falls and the whole chain clears at once.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      bias_hold <= 1'b0;
    else
      bias_hold <= en && !stage[CORE_CYCLES];

  assign bias_en = stage[0];
  assign core_en = stage[CORE_CYCLES];
  assign ready   = stage[READY_CYCLES];

endmodule
