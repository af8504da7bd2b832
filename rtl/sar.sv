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

    // Sequence steps, in Gray order so that step[0] alone is the busy flag
    localparam logic [1:0] IDLE  = 2'b00;
    localparam logic [1:0] WAIT  = 2'b01;
    localparam logic [1:0] TRIAL = 2'b11;

    logic [1:0] step;
    logic [5:0] trial_bit;
    logic       armed;
    logic       done;

    // cal_en is asynchronous, so the step register is the only one that acts
    // on it being high. Every other register and output follows the step, and
    // an edge of cal_en that lands on sar_clk delays the start by one clock at
    // most. armed records a low cal_en and is cleared by the step alone.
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

    // Sequence
    always_ff @(posedge sar_clk or negedge rst_n) begin
        if (!rst_n)
            step <= IDLE;
        else
            case (step)
                IDLE:    if (start) step <= WAIT;
                WAIT:    step <= TRIAL;
                default: if (trial_bit[0]) step <= IDLE;
            endcase
    end

    // Both outcomes of the trial are ready a clock ahead, so cmp, which
    // arrives just before sar_clk, only selects between them.
    wire [5:0] kept    = trim | (trial_bit >> 1);
    wire [5:0] dropped = (trim & ~trial_bit) | (trial_bit >> 1);

    // Code and trials. The start-up wait keeps the last code, and the MSB
    // trial applies mid-scale at the next edge.
    always_ff @(posedge sar_clk or negedge rst_n) begin
        if (!rst_n) begin
            trial_bit <= 6'd0;
            trim      <= MID_SCALE;
            done      <= 1'b0;
        end else begin
            case (step)
                IDLE: ;

                WAIT: begin
                    trial_bit <= MID_SCALE;
                    trim      <= MID_SCALE;
                    done      <= 1'b0;
                end

                default: begin
                    // A higher code lowers outp - outn, so cmp = 1 keeps the bit.
                    trim      <= cmp ? kept : dropped;
                    trial_bit <= trial_bit >> 1;
                    if (trial_bit[0])
                        done <= 1'b1;
                end
            endcase
        end
    end

    // Flags. done is masked while busy, so cal_done falls with the first edge
    // of a new calibration although done is cleared one edge later.
    assign cal      = step[0];
    assign zero_en  = step[0];
    assign cal_busy = step[0];
    assign cal_done = done & ~step[0];

endmodule
