// Register block

module rcc_regs (
  input  logic       REF,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       busy,
  input  logic       relock_taken,
  input  logic       locked,
  input  logic       trim_running,
  input  logic       lost_set,
  input  logic       band_fail_set,
  input  logic       trim_timeout_set,
  input  logic       rate_alarm_set,
  input  logic       acquire_timeout_set,
  input  logic [5:0] band,
  input  logic [3:0] trim,
  input  logic [7:0] events,
  input  logic [3:0] state,
  input  logic [7:0] search_error,
  input  logic [4:0] lookup_index,
  output logic       enable,
  output logic       bypass,
  output logic       power_down,
  output logic       relock,
  output logic       band_override,
  output logic       trim_override,
  output logic [4:0] n_value,
  output logic [1:0] out_divide,
  output logic [5:0] band_value,
  output logic [3:0] trim_value,
  output logic [7:0] rate_limit,
  output logic       n_written,
  output logic       out_divide_written,
  output logic [3:0] ipc,
  output logic [3:0] iic
);

  // addresses
  localparam logic [3:0] CONTROL      = 4'h0;
  localparam logic [3:0] MULTIPLY     = 4'h1;
  localparam logic [3:0] OUTPUT       = 4'h2;
  localparam logic [3:0] BAND_SET     = 4'h3;
  localparam logic [3:0] TRIM_SET     = 4'h4;
  localparam logic [3:0] TABLE_INDEX  = 4'h5;
  localparam logic [3:0] TABLE_DATA   = 4'h6;
  localparam logic [3:0] RATE_LIMIT   = 4'h7;
  localparam logic [3:0] STATUS       = 4'h8;
  localparam logic [3:0] BAND_READ    = 4'h9;
  localparam logic [3:0] TRIM_READ    = 4'hA;
  localparam logic [3:0] EVENT_READ   = 4'hB;
  localparam logic [3:0] STATE_READ   = 4'hC;
  localparam logic [3:0] SEARCH_READ  = 4'hD;
  localparam logic [3:0] ACQUISITION  = 4'hE;

  localparam int TABLE_SIZE = 20;

  logic [7:0] table_entry [TABLE_SIZE];
  logic [4:0] table_index;
  logic       index_valid;
  logic       lost_lock, band_fail, trim_timeout, rate_alarm, write_error, acquire_timeout;
  logic       refused;
  logic       pending;
  logic       odd;
  logic [7:0] status;
  logic [7:0] lookup;

  // check each write against its field
  // A change of N or of the output divide is refused until the sequencer has taken the write or
  // relock before it, because the sequencer reads only one request at a time.
  assign odd     = reg_wdata[0];
  assign pending = n_written || out_divide_written || relock;

  always_comb begin
    refused = 1'b0;
    case (reg_addr)
      CONTROL:     refused = 1'b0;
      MULTIPLY:    refused = busy || pending || odd || reg_wdata < 8 || reg_wdata > 16;
      OUTPUT:      refused = busy || pending || reg_wdata > 2;
      BAND_SET:    refused = reg_wdata > 63;
      TRIM_SET:    refused = reg_wdata > 15;
      TABLE_INDEX: refused = reg_wdata >= TABLE_SIZE;
      TABLE_DATA:  refused = !index_valid;
      RATE_LIMIT:  refused = 1'b0;
      STATUS:      refused = 1'b0;
      ACQUISITION: refused = 1'b0;
      default:     refused = 1'b1;
    endcase
  end

  always_ff @(posedge REF or negedge rst_n)
    if (!rst_n) begin
      enable             <= 1'b0;
      bypass             <= 1'b0;
      power_down         <= 1'b0;
      relock             <= 1'b0;
      band_override      <= 1'b0;
      trim_override      <= 1'b0;
      n_value            <= 5'd16;
      out_divide         <= 2'd0;
      band_value         <= 6'd32;
      trim_value         <= 4'd8;
      rate_limit         <= 8'd32;
      table_index        <= '0;
      index_valid        <= 1'b1;
      n_written          <= 1'b0;
      out_divide_written <= 1'b0;
      lost_lock          <= 1'b0;
      band_fail          <= 1'b0;
      trim_timeout       <= 1'b0;
      rate_alarm         <= 1'b0;
      write_error        <= 1'b0;
      acquire_timeout    <= 1'b0;
      for (int i = 0; i < TABLE_SIZE; i++) table_entry[i] <= 8'h88;
    end else begin
      n_written          <= 1'b0;
      out_divide_written <= 1'b0;

      // clear sticky bits by writing ones, a new event wins
      if (reg_we && reg_addr == STATUS) begin
        if (reg_wdata[1]) lost_lock    <= 1'b0;
        if (reg_wdata[2]) band_fail    <= 1'b0;
        if (reg_wdata[3]) trim_timeout <= 1'b0;
        if (reg_wdata[4]) rate_alarm   <= 1'b0;
        if (reg_wdata[5]) write_error  <= 1'b0;
      end
      if (reg_we && reg_addr == ACQUISITION && reg_wdata[0]) acquire_timeout <= 1'b0;
      if (lost_set)            lost_lock       <= 1'b1;
      if (band_fail_set)       band_fail       <= 1'b1;
      if (trim_timeout_set)    trim_timeout    <= 1'b1;
      if (rate_alarm_set)      rate_alarm      <= 1'b1;
      if (acquire_timeout_set) acquire_timeout <= 1'b1;

      // hold a relock until the sequencer takes it
      if (relock_taken) relock <= 1'b0;

      // a refused write changes nothing but write_error
      if (reg_we && refused) begin
        write_error <= 1'b1;
        if (reg_addr == TABLE_INDEX) index_valid <= 1'b0;
      end else if (reg_we) begin
        case (reg_addr)
          CONTROL: begin
            enable        <= reg_wdata[0];
            bypass        <= reg_wdata[1];
            power_down    <= reg_wdata[2];
            relock        <= (relock && !relock_taken) || reg_wdata[3];
            band_override <= reg_wdata[4];
            trim_override <= reg_wdata[5];
          end
          MULTIPLY: begin
            n_value   <= reg_wdata[4:0];
            n_written <= 1'b1;
          end
          OUTPUT: begin
            out_divide         <= reg_wdata[1:0];
            out_divide_written <= 1'b1;
          end
          BAND_SET:    band_value <= reg_wdata[5:0];
          TRIM_SET:    trim_value <= reg_wdata[3:0];
          TABLE_INDEX: begin
            table_index <= reg_wdata[4:0];
            index_valid <= 1'b1;
          end
          TABLE_DATA:  table_entry[table_index] <= reg_wdata;
          RATE_LIMIT:  rate_limit <= reg_wdata;
          default: ;
        endcase
      end
    end

  // pump codes by N and band group
  assign lookup = lookup_index < TABLE_SIZE ? table_entry[lookup_index] : 8'h88;
  assign ipc    = lookup[7:4];
  assign iic    = lookup[3:0];

  // read back
  assign status = {busy, trim_running, write_error, rate_alarm, trim_timeout, band_fail, lost_lock, locked};

  always_comb
    case (reg_addr)
      CONTROL:     reg_rdata = {2'b00, trim_override, band_override, 1'b0, power_down, bypass, enable};
      MULTIPLY:    reg_rdata = {3'b000, n_value};
      OUTPUT:      reg_rdata = {6'b000000, out_divide};
      BAND_SET:    reg_rdata = {2'b00, band_value};
      TRIM_SET:    reg_rdata = {4'b0000, trim_value};
      TABLE_INDEX: reg_rdata = {index_valid, 2'b00, table_index};
      TABLE_DATA:  reg_rdata = index_valid ? table_entry[table_index] : 8'h00;
      RATE_LIMIT:  reg_rdata = rate_limit;
      STATUS:      reg_rdata = status;
      BAND_READ:   reg_rdata = {2'b00, band};
      TRIM_READ:   reg_rdata = {4'b0000, trim};
      EVENT_READ:  reg_rdata = events;
      STATE_READ:  reg_rdata = {4'b0000, state};
      SEARCH_READ: reg_rdata = search_error;
      ACQUISITION: reg_rdata = {7'b0000000, acquire_timeout};
      default:     reg_rdata = 8'h00;
    endcase

endmodule
