// Reset is active low and asynchronous. The host must release rst_n synchronously to clk.
module keyram_seq #(
    parameter int DISCHARGE_CYCLES = 25,   // PWR_EN low to CLEAR high, 500 ns
    parameter int CLEAR_CYCLES = 5,        // CLEAR high, 100 ns
    parameter int RELEASE_CYCLES = 16,     // CLEAR low to PWR_EN high, 320 ns against 260 ns
    parameter int MARGIN_OFF_CYCLES = 2    // WL_ALL low to MARGIN_EN low, 40 ns
) (
    input  logic        clk,
    input  logic        rst_n,

    // host side
    input  logic        start,
    output logic        busy,
    output logic        done,
    input  logic [3:0]  row_select,
    output logic [15:0] reference_word,
    output logic [15:0] flag_word,

    // macro side
    output logic        pwr_en,
    output logic        clear,
    output logic        margin_en,
    output logic        margin_pol,
    output logic        wl_all,
    output logic        cs,
    output logic        we,
    output logic [3:0]  a,
    output logic [15:0] d,
    input  logic [15:0] q,
    input  logic        ready,
    input  logic        mid
);

    localparam int WAIT_WIDTH = 6;

    typedef enum logic [3:0] {
        IDLE,
        POWER_DOWN,
        ARM,
        CLEAR_HIGH,
        CLEAR_RELEASE,
        WAIT_MID,
        MARGIN_OFF,
        WAIT_READY,
        READ_ISSUE,
        READ_CAPTURE
    } state_t;

    state_t state;
    logic [1:0] pass;
    logic [WAIT_WIDTH-1:0] wait_count;
    logic [3:0] row;

    // word r of each store is bits 16 r + 15 down to 16 r
    logic [255:0] reference;
    logic [255:0] flags;

    logic ready_meta, ready_sync;
    logic mid_meta, mid_sync;

    // synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready_meta <= 1'b0;
            ready_sync <= 1'b0;
            mid_meta <= 1'b0;
            mid_sync <= 1'b0;
        end else begin
            ready_meta <= ready;
            ready_sync <= ready_meta;
            mid_meta <= mid;
            mid_sync <= mid_meta;
        end
    end

    // pass 0 is the normal power-up, passes 1 and 2 are skewed with MARGIN_POL 0 and 1
    wire skewed = (pass != 2'd0);
    wire wait_over = (wait_count == '0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            pass <= 2'd0;
            wait_count <= '0;
            row <= 4'd0;
            busy <= 1'b0;
            done <= 1'b0;
            pwr_en <= 1'b0;
            clear <= 1'b0;
            margin_en <= 1'b0;
            margin_pol <= 1'b0;
            wl_all <= 1'b0;
        end else begin
            if (!wait_over)
                wait_count <= wait_count - 1'b1;

            case (state)
                IDLE: begin
                    if (start) begin
                        busy <= 1'b1;
                        done <= 1'b0;
                        pass <= 2'd0;
                        pwr_en <= 1'b0;
                        wait_count <= WAIT_WIDTH'(DISCHARGE_CYCLES - 1);
                        state <= POWER_DOWN;
                    end
                end

                // VDDA discharges, then a skewed pass raises the mode ahead of WL_ALL
                POWER_DOWN: begin
                    if (wait_over) begin
                        margin_en <= skewed;
                        margin_pol <= (pass == 2'd2);
                        state <= ARM;
                    end
                end

                ARM: begin
                    wl_all <= skewed;
                    clear <= 1'b1;
                    wait_count <= WAIT_WIDTH'(CLEAR_CYCLES - 1);
                    state <= CLEAR_HIGH;
                end

                CLEAR_HIGH: begin
                    if (wait_over) begin
                        clear <= 1'b0;
                        wait_count <= WAIT_WIDTH'(RELEASE_CYCLES - 1);
                        state <= CLEAR_RELEASE;
                    end
                end

                CLEAR_RELEASE: begin
                    if (wait_over) begin
                        pwr_en <= 1'b1;
                        state <= state_t'(skewed ? WAIT_MID : WAIT_READY);
                    end
                end

                // the cells have decided once MID is high: WL_ALL goes first, the divider after
                WAIT_MID: begin
                    if (mid_sync) begin
                        wl_all <= 1'b0;
                        wait_count <= WAIT_WIDTH'(MARGIN_OFF_CYCLES - 1);
                        state <= MARGIN_OFF;
                    end
                end

                MARGIN_OFF: begin
                    if (wait_over) begin
                        margin_en <= 1'b0;
                        state <= WAIT_READY;
                    end
                end

                WAIT_READY: begin
                    if (ready_sync) begin
                        row <= 4'd0;
                        state <= READ_ISSUE;
                    end
                end

                // a read is issued in one cycle and its Q taken in the next
                READ_ISSUE: begin
                    state <= READ_CAPTURE;
                end

                READ_CAPTURE: begin
                    row <= row + 1'b1;
                    if (row != 4'd15) begin
                        state <= READ_ISSUE;
                    end else if (pass != 2'd2) begin
                        pass <= pass + 1'b1;
                        pwr_en <= 1'b0;
                        wait_count <= WAIT_WIDTH'(DISCHARGE_CYCLES - 1);
                        state <= POWER_DOWN;
                    end else begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // reference and flag words
    // Both stores rotate by one word at every capture, so the row being read is always in the
    // lowest word and the compare needs no row multiplexer.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference <= '0;
            flags <= '0;
        end else if (state == IDLE && start) begin
            flags <= '0;
        end else if (state == READ_CAPTURE) begin
            reference <= {(pass == 2'd0) ? q : reference[15:0], reference[255:16]};
            flags <= {(pass == 2'd0) ? flags[15:0] : flags[15:0] | (q ^ reference[15:0]), flags[255:16]};
        end
    end

    assign reference_word = reference[16*row_select +: 16];
    assign flag_word = flags[16*row_select +: 16];

    // The macro takes CS and A on the rising edge with 0.5 ns of hold, so they are launched
    // on the falling edge, half a period clear of it.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cs <= 1'b0;
            a <= 4'd0;
        end else begin
            cs <= (state == READ_ISSUE);
            a <= row;
        end
    end

    assign we = 1'b0;
    assign d = '0;

endmodule
