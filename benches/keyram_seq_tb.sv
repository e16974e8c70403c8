`timescale 1ns/1ps

module keyram_seq_tb;

    localparam real PERIOD_NS = 20.0;
    localparam int RUN_CYCLES = 1500;
    localparam int RESET_EDGES = 4;
    localparam int IDLE_EDGES = 4;
    localparam real DISCHARGE_NS = 200.0;
    localparam real CLEAR_TO_PWR_NS = 260.0;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic [3:0] row_select = 4'd0;

    wire busy, done;
    wire [15:0] reference_word, flag_word;
    wire pwr_en, clear, margin_en, margin_pol, wl_all, cs, we;
    wire [3:0] a;
    wire [15:0] d, q;
    wire ready, mid;

    keyram_seq sequencer (
        .clk(clk), .rst_n(rst_n),
        .start(start), .busy(busy), .done(done),
        .row_select(row_select), .reference_word(reference_word), .flag_word(flag_word),
        .pwr_en(pwr_en), .clear(clear), .margin_en(margin_en), .margin_pol(margin_pol),
        .wl_all(wl_all), .cs(cs), .we(we), .a(a), .d(d), .q(q), .ready(ready), .mid(mid)
    );

    keyram_model macro (
        .PWR_EN(pwr_en), .READY(ready), .MID(mid), .CLK(clk), .CS(cs), .WE(we), .A(a), .D(d),
        .Q(q), .CLEAR(clear), .MARGIN_EN(margin_en), .MARGIN_POL(margin_pol), .WL_ALL(wl_all)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    integer failures = 0;
    integer unknown_outputs = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.1f ns: %s", $realtime, message);
    endtask

    // expected words: 16 reference words, then 16 flag words
    logic [15:0] expected [0:31];

    // protocol monitors
    real clear_fall_time = -1.0e9;
    real pwr_fall_time = -1.0e9;
    real wl_all_fall_time = -1.0e9;
    logic cleared_since_power_down = 1'b0;
    integer power_ups = 0;
    integer reads_this_power_up = 0;
    integer monitored = 0;

    always @(posedge clk) begin
        if (monitored && cs === 1'b1 && we === 1'b0) begin
            reads_this_power_up++;
            if (ready !== 1'b1)
                fail($sformatf("read of row %0d before READY", a));
        end
        if (monitored && cs === 1'b1 && we !== 1'b0)
            fail("write during margining");
    end

    always @(negedge wl_all) begin
        if (monitored) begin
            wl_all_fall_time = $realtime;
            if (margin_en !== 1'b1)
                fail("WL_ALL falls with MARGIN_EN low");
            if (pwr_en === 1'b1 && mid !== 1'b1)
                fail("WL_ALL falls before MID");
        end
    end

    always @(negedge margin_en) begin
        if (monitored && pwr_en === 1'b1) begin
            if (wl_all !== 1'b0 || !(wl_all_fall_time < $realtime))
                fail("MARGIN_EN falls before WL_ALL");
        end
    end

    always @(posedge clear) begin
        if (monitored) begin
            if (pwr_en !== 1'b0)
                fail("CLEAR rises with PWR_EN high");
            else if ($realtime - pwr_fall_time < DISCHARGE_NS)
                fail($sformatf("CLEAR rises %0.1f ns after PWR_EN falls, VDDA not discharged",
                               $realtime - pwr_fall_time));
        end
    end

    always @(negedge clear) begin
        clear_fall_time = $realtime;
        if (pwr_en === 1'b0)
            cleared_since_power_down = 1'b1;
    end

    always @(negedge pwr_en) begin
        pwr_fall_time = $realtime;
        cleared_since_power_down = 1'b0;
        if (monitored && power_ups > 0 && reads_this_power_up != 16)
            fail($sformatf("%0d reads in power-up %0d, not 16", reads_this_power_up, power_ups));
    end

    always @(posedge pwr_en) begin
        if (monitored) begin
            power_ups++;
            reads_this_power_up = 0;
            if (!cleared_since_power_down || clear !== 1'b0)
                fail("PWR_EN rises without a clear");
            else if ($realtime - clear_fall_time < CLEAR_TO_PWR_NS)
                fail($sformatf("PWR_EN rises %0.1f ns after CLEAR falls",
                               $realtime - clear_fall_time));

            case (power_ups)
                1: if (margin_en !== 1'b0 || wl_all !== 1'b0)
                    fail("first power-up is not a normal one");
                2: if (margin_en !== 1'b1 || wl_all !== 1'b1 || margin_pol !== 1'b0)
                    fail("second power-up is not skewed with MARGIN_POL low");
                3: if (margin_en !== 1'b1 || wl_all !== 1'b1 || margin_pol !== 1'b1)
                    fail("third power-up is not skewed with MARGIN_POL high");
                default: fail("more than three power-ups");
            endcase
        end
    end

    // reset test
    // Every output counts once for each edge at which one of its bits is x or z.
    task automatic check_outputs_known();
        logic [15:0] values [0:12];
        string names [0:12];

        values[0] = busy;             names[0] = "busy";
        values[1] = done;             names[1] = "done";
        values[2] = reference_word;   names[2] = "reference_word";
        values[3] = flag_word;        names[3] = "flag_word";
        values[4] = pwr_en;           names[4] = "pwr_en";
        values[5] = clear;            names[5] = "clear";
        values[6] = margin_en;        names[6] = "margin_en";
        values[7] = margin_pol;       names[7] = "margin_pol";
        values[8] = wl_all;           names[8] = "wl_all";
        values[9] = cs;               names[9] = "cs";
        values[10] = we;              names[10] = "we";
        values[11] = a;               names[11] = "a";
        values[12] = d;               names[12] = "d";

        // one-bit outputs widen with zeros, so only their own bit can be unknown
        for (int i = 0; i < 13; i++) begin
            if ($isunknown(values[i])) begin
                unknown_outputs++;
                $display("UNKNOWN %0.1f ns: %s = %b", $realtime, names[i], values[i]);
            end
        end
    endtask

    // one margining run
    task automatic run_sequence(input int run, input bit skewed);
        int cycles;

        power_ups = 0;
        reads_this_power_up = 0;
        monitored = 1;

        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        if (busy !== 1'b1 || done !== 1'b0)
            fail($sformatf("run %0d: busy and done are %b and %b after start", run, busy, done));

        cycles = 0;
        while (done !== 1'b1) begin
            @(posedge clk);
            cycles++;
            if (cycles > RUN_CYCLES)
                $fatal(1, "sequencer bench: time-out, no done within %0d cycles in run %0d",
                       RUN_CYCLES, run);
        end
        $display("run %0d: done after %0d cycles", run, cycles);

        @(negedge clk);
        if (busy !== 1'b0)
            fail($sformatf("run %0d: busy stays high after done", run));
        if (power_ups != 3)
            fail($sformatf("run %0d: %0d power-ups, not 3", run, power_ups));
        if (reads_this_power_up != 16)
            fail($sformatf("run %0d: %0d reads in the last power-up, not 16", run, reads_this_power_up));

        for (int row = 0; row < 16; row++) begin
            row_select = row[3:0];
            #1;
            if (reference_word !== expected[row])
                fail($sformatf("run %0d row %0d: reference %h, expected %h",
                               run, row, reference_word, expected[row]));
            if (flag_word !== (skewed ? expected[16 + row] : 16'h0000))
                fail($sformatf("run %0d row %0d: flags %h, expected %h",
                               run, row, flag_word, skewed ? expected[16 + row] : 16'h0000));
        end

        monitored = 0;
    endtask

    initial begin
        string expected_path;

        if (!$value$plusargs("expected=%s", expected_path))
            $fatal(1, "sequencer bench: no +expected=PATH given");
        for (int i = 0; i < 32; i++)
            expected[i] = 16'bx;
        $readmemh(expected_path, expected);
        for (int i = 0; i < 32; i++)
            if ($isunknown(expected[i]))
                $fatal(1, "sequencer bench: %s has no valid word %0d", expected_path, i);

        // reset asserted from unknown, held, then released with start low
        #1 rst_n = 1'b0;
        for (int edge_count = 0; edge_count < RESET_EDGES; edge_count++) begin
            @(posedge clk);
            row_select = edge_count[3:0];
            #1;
            check_outputs_known();
        end
        @(negedge clk);
        rst_n = 1'b1;
        for (int edge_count = 0; edge_count < IDLE_EDGES; edge_count++) begin
            @(posedge clk);
            row_select = 4'(15 - edge_count);
            #1;
            check_outputs_known();
        end
        $display("unknown_outputs = %0d", unknown_outputs);

        // The second run has the model's skew at zero, so it flags no cell, and it fails if
        // start leaves the flags of the first run in place.
        run_sequence(1, 1'b1);
        macro.skew = 0.0;
        run_sequence(2, 1'b0);

        if (macro.misuse_count != 0)
            fail($sformatf("the macro model counted %0d misuses", macro.misuse_count));
        if (macro.timing_violations != 0)
            fail($sformatf("the macro model counted %0d setup or hold violations",
                           macro.timing_violations));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
