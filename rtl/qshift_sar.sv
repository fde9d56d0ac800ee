`timescale 1ns / 1ps

module qshift_sar #(
    parameter int STEP_CYCLES = 32,
    parameter int CLEAR_CYCLES = 2,
    parameter int EXIT_CYCLES = 8,
    parameter logic [6:0] RESET_CODE = 7'd64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [6:0] code,
    output logic       cal,
    output logic       clear,
    output logic       done,
    output logic       railed
);

    typedef enum logic [1:0] {IDLE, SEARCH, EXIT, DONE} state_t;

    state_t      state;
    logic [4:0]  cycle;
    logic [2:0]  bit_index;
    logic [3:0]  exit_count;
    logic        cmp_meta;
    logic        cmp_sync;

    // cmp comes from the bit-clock domain
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // cmp high: line Q is still later than a quarter period, so the trial bit stays
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            code       <= RESET_CODE;
            cycle      <= '0;
            bit_index  <= 3'd6;
            exit_count <= '0;
            done       <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state     <= SEARCH;
                        code      <= 7'b1000000;
                        bit_index <= 3'd6;
                        cycle     <= '0;
                        done      <= 1'b0;
                    end
                end

                SEARCH: begin
                    if (cycle == 5'(STEP_CYCLES - 1)) begin
                        cycle <= '0;
                        if (!cmp_sync)
                            code[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state      <= EXIT;
                            exit_count <= '0;
                        end else begin
                            bit_index           <= bit_index - 3'd1;
                            code[bit_index - 1] <= 1'b1;
                        end
                    end else begin
                        cycle <= cycle + 5'd1;
                    end
                end

                EXIT: begin
                    if (exit_count == 4'(EXIT_CYCLES - 1)) begin
                        state <= DONE;
                        done  <= 1'b1;
                    end else begin
                        exit_count <= exit_count + 4'd1;
                    end
                end

                DONE: begin
                    if (!start) begin
                        state <= IDLE;
                        done  <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign cal    = (state == SEARCH);
    assign clear  = (state == SEARCH) && (cycle < 5'(CLEAR_CYCLES));
    assign railed = done && ((code == 7'd0) || (code == 7'd127));

endmodule
