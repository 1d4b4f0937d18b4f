// Sequencer that powers the newkel macro up for each reading and strobes the ADC.
module newkel_seq (
    input  logic        clk,        // always-on 32.768 kHz
    input  logic        rst_n,
    input  logic [1:0]  mode,
    input  logic        start,
    input  logic [19:0] interval,
    input  logic [7:0]  wake,
    input  logic [3:0]  hold,
    output logic        pd,
    output logic        sample,
    output logic        ready,
    output logic        busy
);

    localparam logic [1:0] MODE_OFF        = 2'd0;
    localparam logic [1:0] MODE_CONTINUOUS = 2'd1;
    localparam logic [1:0] MODE_ONE_SHOT   = 2'd2;
    localparam logic [1:0] MODE_PERIODIC   = 2'd3;

    typedef enum logic [2:0] {
        IDLE,
        WAKING,
        SAMPLING,
        STROBE,
        CLOSING
    } state_t;

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // TIMING
    // Every tick is counted from the edge on which pd fell, so the counter
    // times the phases of a reading and the periodic interval alike.
    logic [19:0] ticks, ticks_next, next_tick;
    logic [3:0]  hold_ticks;
    logic [8:0]  sample_end;
    logic [19:0] period;

    assign hold_ticks = (hold == 4'd0) ? 4'd1 : hold;
    assign sample_end = {1'b0, wake} + {5'd0, hold_ticks};
    assign period     = (interval < {11'd0, sample_end} + 20'd3) ? {11'd0, sample_end} + 20'd3 : interval;
    assign next_tick  = (ticks == 20'hfffff) ? ticks : ticks + 20'd1;

    // STATE
    state_t state, state_next;
    logic   continuous, continuous_next;
    logic   begin_reading;

    always_comb begin
        case (mode)
            MODE_CONTINUOUS: begin_reading = 1'b1;
            MODE_ONE_SHOT:   begin_reading = start;
            MODE_PERIODIC:   begin_reading = (next_tick >= period);
            default:         begin_reading = 1'b0;
        endcase
    end

    always_comb begin
        state_next      = state;
        continuous_next = continuous;
        ticks_next      = next_tick;
        case (state)
            IDLE:
                if (begin_reading) begin
                    if (wake == 8'd0) state_next = SAMPLING;
                    else              state_next = WAKING;
                    continuous_next = (mode == MODE_CONTINUOUS);
                    ticks_next      = 20'd0;
                end
            WAKING:
                if (mode == MODE_OFF)
                    state_next = CLOSING;
                else if ({1'b0, next_tick} >= {12'd0, wake})
                    state_next = SAMPLING;
            SAMPLING:
                if (mode == MODE_OFF)
                    state_next = STROBE;
                else if (continuous) begin
                    if (mode != MODE_CONTINUOUS) state_next = STROBE;
                end
                else if (next_tick >= {11'd0, sample_end})
                    state_next = STROBE;
            STROBE:
                state_next = CLOSING;
            default:
                state_next = IDLE;
        endcase
    end

    // REGISTERS
    // The outputs are decoded from the next state into their own flops, so
    // pd and sample never glitch on the macro's pins.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            continuous <= 1'b0;
            ticks      <= 20'hfffff;
            pd         <= 1'b1;
            sample     <= 1'b0;
            ready      <= 1'b0;
            busy       <= 1'b0;
        end else begin
            state      <= state_next;
            continuous <= continuous_next;
            ticks      <= ticks_next;
            pd         <= (state_next == IDLE);
            sample     <= (state_next == SAMPLING);
            ready      <= (state_next == STROBE);
            busy       <= (state_next != IDLE);
        end
    end

endmodule
