// Driver and launch

`timescale 1ps/1fs

module driver
  import aucbidi_model_pkg::*;
(
  input  logic        clk_ser,
  input  logic [7:0]  tx_d,
  input  logic        en,
  input  logic        mute,
  input  logic        rmute,
  input  logic        force_prbs,
  input  logic        absent,
  input  logic [6:0]  prbs_seed,
  input  real         muted_symbol,
  output logic [47:0] launch,
  output history_t    pad_symbols,
  output history_t    replica_symbols
);

  int edges = 0;
  logic [6:0] prbs = '0;

  initial begin
    foreach (pad_symbols[i]) begin
      pad_symbols[i] = 0.0;
      replica_symbols[i] = 0.0;
    end
    launch = '0;
  end

  // Capture a word and send it one word later, d7 first
  always @(posedge clk_ser) begin
    automatic int first = 8 * (edges + 1);
    automatic logic [15:0] batch;
    for (int i = 0; i < 8; i++) begin
      automatic logic bit_value = tx_d[7 - i];
      automatic logic silent = absent || !(en || force_prbs);
      automatic logic muted = mute && !force_prbs;
      automatic real symbol;
      // Seed on first use, because the lane number arrives after time zero
      if (force_prbs) begin
        if (prbs == '0) prbs = prbs_seed;
        prbs = prbs7_next(prbs);
        bit_value = prbs[0];
      end
      // A muted driver still launches the level that its pre-driver leaves, into the replica too
      symbol = silent ? 0.0 : muted ? muted_symbol : (bit_value ? 1.0 : -1.0);
      pad_symbols[(first + i) & (HISTORY - 1)] = symbol;
      replica_symbols[(first + i) & (HISTORY - 1)] = (rmute && !force_prbs) ? 0.0 : symbol;
      batch[2 * i +: 2] = (muted && !silent) ? MUTED_CODE : symbol_code(int'(symbol));
    end
    edges++;

    // Index and symbols change together, so a receiver never sees half a batch
    launch <= {32'(first), batch};
  end

endmodule
