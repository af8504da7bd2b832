// =============================================================================
// sar.sv -- offset calibration successive-approximation register
// =============================================================================

module sar (
    input  logic       sar_clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       cal,
    output logic       zero_en,
    output logic       cal_busy,
    output logic       cal_done
);

    localparam logic [5:0] MID_SCALE = 6'b100000;

    // Sequence steps
    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] WAIT  = 2'd1;
    localparam logic [1:0] TRIAL = 2'd2;

    logic [1:0] step;
    logic [5:0] trial_bit;
    logic       armed;
    logic       busy;

    // cal_en is asynchronous. Only the step register acts on it being high;
    // armed records a low cal_en and is cleared by the step alone, so an edge
    // of cal_en that lands on sar_clk delays the start by one clock at most
    // and never starts half the sequence.
    wire start = (step == IDLE) && armed && cal_en;

    // Rising-edge detect on cal_en
    always_ff @(posedge sar_clk or negedge rst_n) begin
        if (!rst_n)
            armed <= 1'b1;
        else if (step != IDLE)
            armed <= 1'b0;
        else if (!cal_en)
            armed <= 1'b1;
    end

    // Sequence and code
    always_ff @(posedge sar_clk or negedge rst_n) begin
        if (!rst_n) begin
            step      <= IDLE;
            trial_bit <= 6'd0;
            trim      <= MID_SCALE;
            busy      <= 1'b0;
            cal_done  <= 1'b0;
        end else begin
            case (step)
                IDLE: begin
                    if (start) begin
                        step     <= WAIT;
                        trim     <= MID_SCALE;
                        busy     <= 1'b1;
                        cal_done <= 1'b0;
                    end
                end

                WAIT: begin
                    step      <= TRIAL;
                    trial_bit <= MID_SCALE;
                    trim      <= MID_SCALE;
                end

                default: begin
                    // A higher code lowers outp - outn, so cmp = 1 keeps the bit.
                    trim      <= (cmp ? trim : trim & ~trial_bit) | (trial_bit >> 1);
                    trial_bit <= trial_bit >> 1;
                    if (trial_bit[0]) begin
                        step     <= IDLE;
                        busy     <= 1'b0;
                        cal_done <= 1'b1;
                    end
                end
            endcase
        end
    end

    assign cal      = busy;
    assign zero_en  = busy;
    assign cal_busy = busy;

endmodule
