// trim engine of the test logic: steps the mixer's trim code from 0 to 31, takes one IM3 reading
// from the tester at each code and leaves the code of the lowest reading on the trim pins
module trim_search (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              reading_valid,
  input  logic signed [15:0] reading,
  output logic              request,
  output logic              done,
  output logic        [4:0] code
);

  typedef enum logic [1:0] {IDLE, MEASURE, FINISH} state_t;

  state_t                   state;
  logic               [4:0] best_code;
  logic signed       [15:0] best_reading;
  logic                     first;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      code         <= 5'd16;
      best_code    <= 5'd16;
      best_reading <= 16'sd0;
      first        <= 1'b1;
      request      <= 1'b0;
      done         <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state   <= MEASURE;
            code    <= 5'd0;
            first   <= 1'b1;
            request <= 1'b1;
            done    <= 1'b0;
          end
        end

        // one reading a code, the lowest kept; ties keep the lower code
        MEASURE: begin
          if (reading_valid) begin
            if (first || reading < best_reading) begin
              best_reading <= reading;
              best_code    <= code;
            end
            first <= 1'b0;
            if (code == 5'd31) begin
              state   <= FINISH;
              request <= 1'b0;
            end else begin
              code <= code + 5'd1;
            end
          end
        end

        FINISH: begin
          code  <= best_code;
          done  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
