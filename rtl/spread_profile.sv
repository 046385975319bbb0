// Spread profile table and interpolator

module spread_profile (
  input  logic               write_clk,
  input  logic               write_rst_n,
  input  logic               write_enable,
  input  logic [4:0]         write_addr,
  input  logic [15:0]        write_data,

  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  output logic               busy,
  output logic signed [15:0] offset
);

  localparam int SEGMENT = 126;
  localparam int FRACTION = 16;

  logic signed [15:0] entry [32];
  logic [31:0]        written;

  logic               running;
  logic [5:0]         segment;
  logic [6:0]         position;
  logic [5:0]         ahead;
  logic [5:0]         read_node;
  logic               read_end, at_zero;
  logic signed [15:0] read_entry, fetched, read_data, first_data, second_data;
  logic               fetched_negative, fetched_end;
  logic signed [15:0] node_start, node_end;
  logic signed [16:0] difference;
  logic signed [36:0] scaled;
  logic signed [27:0] slope_next, slope;
  logic signed [33:0] value;
  logic               last_position;

  // Write the table
  // The table is written in the write clock domain and read here without a
  // synchroniser. Write it only while enable and busy are low, so that the
  // entries are static long before the enable reaches this domain.
  // Only the written flags are reset. An entry reads as zero until it is
  // written after a reset, as if the whole table were cleared, so the 512
  // data flops need no reset.
  always_ff @(posedge write_clk or negedge write_rst_n) begin
    if (!write_rst_n) written <= '0;
    else if (write_enable) written[write_addr] <= 1'b1;
  end

  always_ff @(posedge write_clk) begin
    if (write_enable) entry[write_addr] <= write_data;
  end

  // Look one segment ahead
  // One read port fetches the next segment's start node on even positions
  // and its end node on odd ones, so both are held from the fifth cycle of
  // the segment. Node k is entry k for k below 32 and minus entry k - 32
  // above, and node 64 wraps to node 0. The node number is registered because
  // each address bit fans out to hundreds of mux inputs, and the fetched entry
  // is registered ahead of its negation. While the look-ahead
  // is at node 0 (idle and in the last segment), entries 0 and 1 come from
  // their own taps every cycle, so the start value and slope follow a table
  // write within three cycles.
  assign ahead = running ? segment + 6'd1 : 6'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      at_zero <= 1'b1;
      read_node <= '0;
      read_end <= 1'b0;
      fetched <= '0;
      fetched_negative <= 1'b0;
      fetched_end <= 1'b0;
    end else begin
      at_zero <= (ahead == 6'd0);
      read_node <= ahead + 6'(position[0]);
      read_end <= position[0];
      fetched <= read_entry;
      fetched_negative <= read_node[5];
      fetched_end <= read_end;
    end
  end

  // Negate the second half
  // An entry of -32768 plays as -32768 in both halves, because its negation
  // wraps in 16 bits. The solver never writes it.
  assign read_entry = written[read_node[4:0]] ? entry[read_node[4:0]] : '0;
  assign read_data = fetched_negative ? -fetched : fetched;
  assign first_data = written[0] ? entry[0] : '0;
  assign second_data = written[1] ? entry[1] : '0;

  // Scale the next segment's difference by 2^16 / 126
  // 2^24 / 63 is 266305.016, and 266305 is 2^18 + 2^12 + 2^6 + 1, so four shifted
  // adds and a 9-bit shift replace the division. The slope error stays below
  // 0.01 LSB over a segment.
  assign scaled = ($signed({{20{difference[16]}}, difference}) <<< 18)
                + ($signed({{20{difference[16]}}, difference}) <<< 12)
                + ($signed({{20{difference[16]}}, difference}) <<< 6)
                +  $signed({{20{difference[16]}}, difference});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      node_start <= '0;
      node_end <= '0;
      difference <= '0;
      slope_next <= '0;
    end else begin
      if (at_zero) begin
        node_start <= first_data;
        node_end <= second_data;
      end else if (fetched_end) begin
        node_end <= read_data;
      end else begin
        node_start <= read_data;
      end
      difference <= $signed({node_end[15], node_end}) - $signed({node_start[15], node_start});
      slope_next <= 28'(scaled >>> 9);
    end
  end

  // Step the phase and the interpolated value
  // A disable takes effect at the end of the period, so the offset returns to
  // zero from the table's zero crossing (entry 0).
  assign last_position = (position == 7'(SEGMENT - 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      segment <= '0;
      position <= '0;
      slope <= '0;
      value <= '0;
    end else if (!running) begin
      if (enable) begin
        running <= 1'b1;
        slope <= slope_next;
        value <= 34'(node_start) <<< FRACTION;
      end
    end else if (!last_position) begin
      position <= position + 7'd1;
      value <= value + 34'(slope);
    end else if (segment == 6'd63 && !enable) begin
      running <= 1'b0;
      segment <= '0;
      position <= '0;
      slope <= '0;
      value <= '0;
    end else begin
      segment <= segment + 6'd1;
      position <= '0;
      slope <= slope_next;
      value <= 34'(node_start) <<< FRACTION;
    end
  end

  // Round to the nearest LSB
  assign offset = 16'((value + 34'sd32768) >>> FRACTION);
  assign busy = running;

endmodule
