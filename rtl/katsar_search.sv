// Offset search
`timescale 1ns/1ps

module katsar_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       vote_strobe,
    input  logic       vote,
    output logic       finishing,
    output logic       coarse_negative,
    output logic [2:0] coarse_magnitude,
    output logic       fine_negative,
    output logic [2:0] fine_magnitude,
    output logic       done,
    output logic       saturated
);

    typedef enum logic [1:0] {
        FIRST_VOTE,
        COARSE_STEP,
        FINE_SWEEP,
        STOPPED
    } stage_t;

    stage_t            stage;
    logic              positive;
    logic signed [3:0] coarse;
    logic signed [3:0] fine;

    logic signed [3:0] step;
    logic signed [3:0] near_end;
    logic signed [3:0] far_end;
    logic              agrees;

    // Direction of travel
    assign step     = positive ? 4'sd1 : -4'sd1;
    assign near_end = positive ? 4'sd7 : -4'sd7;
    assign far_end  = positive ? -4'sd7 : 4'sd7;
    assign agrees   = (vote == positive);

    assign finishing = vote_strobe &&
                       ((stage == COARSE_STEP && agrees && coarse == near_end) ||
                        (stage == FINE_SWEEP && (agrees || fine == far_end)));

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage     <= FIRST_VOTE;
            positive  <= 1'b0;
            coarse    <= '0;
            fine      <= '0;
            done      <= 1'b0;
            saturated <= 1'b0;
        end else if (vote_strobe) begin
            case (stage)
                // The fine code waits at its end in the search direction so that
                // the last coarse step can later be crossed by the full fine sweep.
                FIRST_VOTE: begin
                    positive <= vote;
                    fine     <= vote ? 4'sd7 : -4'sd7;
                    stage    <= COARSE_STEP;
                end

                COARSE_STEP: begin
                    if (!agrees) begin
                        fine  <= fine - step;
                        stage <= FINE_SWEEP;
                    end else if (coarse == near_end) begin
                        saturated <= 1'b1;
                        stage     <= STOPPED;
                    end else begin
                        coarse <= coarse + step;
                    end
                end

                FINE_SWEEP: begin
                    if (agrees) begin
                        done  <= 1'b1;
                        stage <= STOPPED;
                    end else if (fine == far_end) begin
                        saturated <= 1'b1;
                        stage     <= STOPPED;
                    end else begin
                        fine <= fine - step;
                    end
                end

                default: ;
            endcase
        end
    end

    // Sign and magnitude
    assign coarse_negative  = coarse[3];
    assign coarse_magnitude = coarse[3] ? 3'(-coarse) : coarse[2:0];
    assign fine_negative    = fine[3];
    assign fine_magnitude   = fine[3] ? 3'(-fine) : fine[2:0];

endmodule
