// Register block

module hualock_registers (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [7:0]  pwdata,
  output logic [7:0]  prdata,
  output logic        bias_en,
  output logic [1:0]  mode,
  output logic [1:0]  nsel,
  output logic        restart_toggle,
  output logic        band_override,
  output logic [2:0]  band_value,
  output logic        trim_override,
  output logic [4:0]  code_value,
  output logic [31:0] rules,
  output logic [1:0]  phase_step,
  output logic        config_start,
  input  logic        config_idle,
  input  logic        lock,
  input  logic        ref_lost,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [1:0]  step,
  input  logic        d_sign,
  input  logic [2:0]  d_mag,
  input  logic [7:0]  trim_difference,
  input  logic [2:0]  band_in_use,
  input  logic [4:0]  code_in_use
);

  localparam logic [3:0] CTRL     = 4'h0;
  localparam logic [3:0] STATUS   = 4'h1;
  localparam logic [3:0] BAND     = 4'h2;
  localparam logic [3:0] TRIM     = 4'h3;
  localparam logic [3:0] RULE0    = 4'h4;
  localparam logic [3:0] RULE3    = 4'h7;
  localparam logic [3:0] PHASE    = 4'h8;
  localparam logic [3:0] COUNT    = 4'h9;
  localparam logic [3:0] TRIMDIFF = 4'hA;
  localparam logic [3:0] CAL      = 4'hB;

  localparam logic [1:0]  MODE_POWER_DOWN = 2'd3;
  localparam logic [31:0] RULES_DEFAULT   = 32'hFFF8_FFF8;

  logic write;
  logic control_write;
  logic restart_write;
  logic pending;
  logic restart_request;
  logic restart_sent;
  logic restart_taken;
  logic restart_busy;

  assign write         = psel && penable && pwrite;
  assign control_write = write && (paddr != STATUS) && (paddr <= PHASE) && (paddr != COUNT);
  assign restart_write = write && (paddr == CTRL) && pwdata[4];

  // Write the registers
  // Power-down has its own flop, set from the written mode, so that bias_en and
  // the fb-domain reset never see a decode of the two mode bits in passing.
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      mode           <= 2'd0;
      nsel           <= 2'd3;
      bias_en        <= 1'b1;
      band_override  <= 1'b0;
      band_value     <= 3'd4;
      trim_override  <= 1'b0;
      code_value     <= 5'd16;
      rules          <= RULES_DEFAULT;
      phase_step     <= 2'd3;
    end else if (write) begin
      case (paddr)
        CTRL: begin
          mode    <= pwdata[1:0];
          nsel    <= pwdata[3:2];
          bias_en <= (pwdata[1:0] != MODE_POWER_DOWN);
        end
        BAND: begin
          band_override <= pwdata[7];
          band_value    <= pwdata[2:0];
        end
        TRIM: begin
          trim_override <= pwdata[7];
          code_value    <= pwdata[4:0];
        end
        PHASE: phase_step <= pwdata[1:0];
        default: begin
          if (paddr >= RULE0 && paddr <= RULE3) rules[{paddr[1:0], 3'b000} +: 8] <= pwdata;
        end
      endcase
    end
  end

  // Send the control registers to the fb domain
  // Every write marks the set pending, and the whole set crosses in one toggle
  // handshake once the last one has been taken. Power-down holds the fb side in
  // reset, so the set is marked pending again for the first fb cycles after it.
  assign config_start = pending && bias_en && config_idle;

  // Send a restart once
  // A restart write is held as a request, and the set that next starts across
  // carries it as one change of the restart toggle. Writes before that set
  // starts join the same restart instead of cancelling each other.
  assign restart_toggle = restart_sent ^ restart_request;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      pending         <= 1'b1;
      restart_request <= 1'b0;
      restart_sent    <= 1'b0;
      restart_taken   <= 1'b0;
    end else begin
      if (control_write || !bias_en) pending <= 1'b1;
      else if (config_start)         pending <= 1'b0;
      if (config_start) restart_sent <= restart_toggle;
      restart_request <= restart_write || (restart_request && !config_start);
      if (config_idle) restart_taken <= restart_sent;
    end
  end

  // Restart reads 1 until the fb domain has taken it
  assign restart_busy = (restart_toggle != restart_taken);

  // Read back
  always_comb begin
    prdata = 8'h00;
    if (psel && !pwrite) begin
      case (paddr)
        CTRL:     prdata = {3'b000, restart_busy, nsel, mode};
        STATUS:   prdata = {2'b00, step, cal_fail, cal_done, ref_lost, lock};
        BAND:     prdata = {band_override, 4'b0000, band_value};
        TRIM:     prdata = {trim_override, 2'b00, code_value};
        PHASE:    prdata = {6'b000000, phase_step};
        COUNT:    prdata = {4'b0000, d_sign, d_mag};
        TRIMDIFF: prdata = trim_difference;
        CAL:      prdata = {code_in_use, band_in_use};
        default: begin
          if (paddr >= RULE0 && paddr <= RULE3) prdata = rules[{paddr[1:0], 3'b000} +: 8];
        end
      endcase
    end
  end

endmodule

