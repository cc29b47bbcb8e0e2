// Synchroniser with a metastable first stage

`timescale 1ns/1ps

// Stands in for the two-flop synchroniser of the logic, so it keeps that
// module name. An input bit that changes within the aperture of a clock edge is
// taken as old or new at random.
/* verilator lint_off DECLFILENAME */
module hualock_sync #(
  parameter int WIDTH = 1
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  // Add a femtosecond so that edges exactly 200 ps apart count on both sides.
  localparam realtime APERTURE = 0.200001;

  logic [WIDTH-1:0] stage = '0;
  logic [WIDTH-1:0] seen = '0;
  logic [WIDTH-1:0] previous = '0;
  logic [WIDTH-1:0] sample;
  logic             clock_last = 1'b0;
  realtime          changed_at [WIDTH];
  realtime          clocked_at = -1.0;
  int unsigned      random_count = 0;
  int               seed = 1;

  initial for (int k = 0; k < WIDTH; k++) changed_at[k] = -1.0;

  // Watch the clock and the input in one process
  // An input change and a clock edge in the same time step may arrive in
  // either order, and both orders resolve at random.
  always @(clock or negedge reset_n or d) begin
    // Note input changes, resolving one just after the edge
    for (int k = 0; k < WIDTH; k++) begin
      if (d[k] != seen[k]) begin
        previous[k]   = seen[k];
        seen[k]       = d[k];
        changed_at[k] = $realtime;
        if (reset_n && $realtime - clocked_at <= APERTURE && !(clock && !clock_last)) begin
          random_count++;
          if (($random(seed) & 32'sd1) != 0) stage[k] <= d[k];
        end
      end
    end

    if (!reset_n) begin
      stage <= '0;
      q     <= '0;
    end else if (clock && !clock_last) begin
      // Sample, keeping the old value at random
      clocked_at = $realtime;
      sample     = d;
      for (int k = 0; k < WIDTH; k++) begin
        if ($realtime - changed_at[k] <= APERTURE) begin
          random_count++;
          if (($random(seed) & 32'sd1) != 0) sample[k] = previous[k];
        end
      end
      stage <= sample;
      q     <= stage;
    end
    clock_last = clock;
  end

endmodule
