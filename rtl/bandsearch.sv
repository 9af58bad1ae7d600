// Band search for the ring VCO. After reset we wait sixteen reference cycles, then
// binary-search the six band bits from the top: each step sets a trial bit, lets the
// VCO settle for a cycle, counts prescaled VCO edges over 16 reference cycles and keeps
// the bit when the count reaches 192 (384 MHz). At the end the prescaler stops, the
// filter preset is released and the charge pump takes over.
`timescale 1ns / 1ps

module bandsearch (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       open_loop,
    input  logic       band_force,
    input  logic [5:0] band_in,
    output logic [5:0] band,
    output logic       preset,
    output logic       cp_en,
    output logic       pre_en,
    output logic       kick,
    output logic       done
);

    // The VCO's switched-capacitor starving reference needs up to 690 ns from the
    // supply ramp to settle within 1%, so the first count waits for it.
    localparam int WAIT_CYCLES   = 16;
    localparam int SETTLE_CYCLES = 1;
    localparam int COUNT_CYCLES  = 16;
    localparam int TARGET_COUNT  = 192;
    localparam int COUNT_BITS    = 9;

    typedef enum logic [2:0] {
        WAIT,
        SETTLE,
        COUNT,
        COMPARE,
        HOLD,
        CLOSED
    } state_t;

    state_t         state;
    logic     [4:0] cycle;
    logic     [2:0] bit_index;
    logic     [5:0] code;
    logic           window;

    // reference-domain reset, released synchronously
    logic [1:0] reset_sync;
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    wire run = reset_sync[1];

    // edge counter in the prescaled VCO domain
    logic [1:0]            window_sync;
    logic [COUNT_BITS-1:0] count;
    logic [1:0]            clear_sync;
    wire                   clear_request = (state == SETTLE);

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) begin
            window_sync <= '0;
            clear_sync  <= '0;
        end else begin
            window_sync <= {window_sync[0], window};
            clear_sync  <= {clear_sync[0], clear_request};
        end

    // Both edges of clk_div are counted by adding two per rising edge, so the window
    // always spans whole clk_div periods and the count is even.
    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n)
            count <= '0;
        else if (clear_sync[1])
            count <= '0;
        else if (window_sync[1] && count < {COUNT_BITS{1'b1}} - 1)
            count <= count + 2'd2;

    // sequencer
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            state     <= WAIT;
            cycle     <= '0;
            bit_index <= 3'd5;
            code      <= '0;
            window    <= 1'b0;
        end else if (run) begin
            case (state)
                // A forced code waits too, so the loop never closes on an unsettled VCO
                // reference. It is applied from the first cycle of the wait, so that no
                // band change coincides with the switch to the slowed reference.
                WAIT: begin
                    if (band_force)
                        code <= band_in;
                    if (cycle == WAIT_CYCLES - 1) begin
                        cycle <= '0;
                        if (band_force) begin
                            if (open_loop) state <= HOLD;
                            else           state <= CLOSED;
                        end else begin
                            code  <= 6'b100000;
                            state <= SETTLE;
                        end
                    end else
                        cycle <= cycle + 1'b1;
                end

                SETTLE: begin
                    window <= 1'b1;
                    state  <= COUNT;
                end

                COUNT:
                    if (cycle == COUNT_CYCLES - 1) begin
                        cycle  <= '0;
                        window <= 1'b0;
                        state  <= COMPARE;
                    end else
                        cycle <= cycle + 1'b1;

                // The count settles two clk_div periods after the window closes, well
                // inside this reference cycle.
                COMPARE: begin
                    if (count < TARGET_COUNT)
                        code[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        if (open_loop) state <= HOLD;
                        else           state <= CLOSED;
                    end else begin
                        bit_index             <= bit_index - 1'b1;
                        code[bit_index - 1'b1] <= 1'b1;
                        state                 <= SETTLE;
                    end
                end

                HOLD:
                    if (!open_loop)
                        state <= CLOSED;

                CLOSED: ;

                default:
                    state <= WAIT;
            endcase
        end

    assign band   = code;
    assign kick   = !run;
    assign pre_en = run && (state == SETTLE || state == COUNT || state == COMPARE
                            || (state == WAIT && !band_force));
    assign preset = (state != CLOSED);
    assign cp_en  = (state == CLOSED);
    assign done   = (state == CLOSED);

endmodule
