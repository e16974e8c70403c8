`timescale 1ns/1ps

// Every condition that leaves the cells undefined sets them to x and counts in misuse_count,
// so that a bench can check the count as well as the data.
module keyram_model #(
    parameter real T_DECIDE_NS = 900.0,
    parameter real T_MID_NS = 1100.0,
    parameter real T_RDY_RAW_NS = 2000.0,
    parameter real T_DISCHARGE_NS = 200.0,
    parameter real T_CLEAR_TO_PWR_NS = 260.0,
    parameter real T_ACCESS_NS = 4.0,
    parameter real T_SETUP_NS = 1.0,
    parameter real T_HOLD_NS = 0.5
) (
    input  wire        PWR_EN,
    output reg         READY,
    output reg         MID,
    input  wire        CLK,
    input  wire        CS,
    input  wire        WE,
    input  wire [3:0]  A,
    input  wire [15:0] D,
    output reg  [15:0] Q,
    input  wire        CLEAR,
    input  wire        MARGIN_EN,
    input  wire        MARGIN_POL,
    input  wire        WL_ALL
);

    // cell parameters, row r and column c at index 16 r + c
    real imbalance [0:255];
    real noise_sigma;
    real skew;
    integer seed;

    reg [15:0] cells [0:15];

    integer misuse_count;
    integer timing_violations;

    // supply state
    integer power_epoch;
    reg vdda_discharged;
    reg rdy_raw;
    reg cleared;
    reg clear_valid;
    real clear_fall_time;
    reg startup_known;
    integer ready_edges;

    // access timing
    real last_input_change;
    real last_clk_rise;
    reg access_at_last_rise;

    // imbalance file
    task automatic load_imbalance(input string path);
        integer fd;
        integer line_number;
        integer fields;
        integer row, column;
        real volts;
        string line, first, extra;
        reg seen [0:255];

        for (int i = 0; i < 256; i++)
            seen[i] = 1'b0;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "keyram_model: cannot open imbalance file %s", path);

        line_number = 0;
        while ($fgets(line, fd)) begin
            line_number++;
            if ($sscanf(line, "%s", first) < 1)
                continue;
            if (first.substr(0, 0) == "#")
                continue;

            // Icarus reads "x" and "z" as integers, so those are refused after the scan.
            fields = $sscanf(line, "%d %d %f %s", row, column, volts, extra);
            if (fields != 3 || $isunknown(row) || $isunknown(column))
                $fatal(1, "keyram_model: %s line %0d is not 'row column volts': %s",
                       path, line_number, line);
            if (row < 0 || row > 15 || column < 0 || column > 15)
                $fatal(1, "keyram_model: %s line %0d has a cell outside 16 x 16", path, line_number);
            if (seen[16*row + column])
                $fatal(1, "keyram_model: %s line %0d repeats row %0d column %0d",
                       path, line_number, row, column);
            seen[16*row + column] = 1'b1;
            imbalance[16*row + column] = volts;
        end
        $fclose(fd);

        for (int i = 0; i < 256; i++)
            if (!seen[i])
                $fatal(1, "keyram_model: %s has no line for row %0d column %0d", path, i / 16, i % 16);
    endtask

    task automatic spoil_array(input string reason);
        for (int r = 0; r < 16; r++)
            cells[r] = 16'bx;
        misuse_count++;
        $display("keyram_model: %0.1f ns: array unknown, %s", $realtime, reason);
    endtask

    initial begin
        string path;

        if (!$value$plusargs("imbalance=%s", path))
            $fatal(1, "keyram_model: no +imbalance=PATH given");
        load_imbalance(path);
        if (!$value$plusargs("noise_sigma=%f", noise_sigma))
            noise_sigma = 0.0;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("skew=%f", skew))
            skew = 0.0;

        for (int r = 0; r < 16; r++)
            cells[r] = 16'bx;
        misuse_count = 0;
        timing_violations = 0;
        power_epoch = 0;
        vdda_discharged = 1'b1;
        rdy_raw = 1'b0;
        cleared = 1'b0;
        clear_valid = 1'b0;
        clear_fall_time = 0.0;
        startup_known = 1'b0;
        ready_edges = 0;
        last_input_change = -1.0e9;
        last_clk_rise = -1.0e9;
        access_at_last_rise = 1'b0;
        READY = 1'b0;
        MID = 1'b0;
        Q = 16'bx;
    end

    // power-up
    // A start-up without a clear since the last power-down keeps the cells' remanence.
    always @(posedge PWR_EN) begin
        power_epoch++;
        startup_known = cleared && clear_valid && CLEAR === 1'b0
                        && ($realtime - clear_fall_time >= T_CLEAR_TO_PWR_NS);
        if (!startup_known)
            $display("keyram_model: %0.1f ns: power-up without a settled clear, start-up values unknown",
                     $realtime);
        fork
            power_up(power_epoch);
        join_none
    end

    // a later edge of PWR_EN changes the epoch and ends the steps of this one
    task automatic power_up(input integer epoch);
        #(T_DECIDE_NS);
        if (epoch == power_epoch)
            decide();
        #(T_MID_NS - T_DECIDE_NS);
        if (epoch == power_epoch)
            MID = 1'b1;
        #(T_RDY_RAW_NS - T_MID_NS);
        if (epoch == power_epoch)
            rdy_raw = 1'b1;
    endtask

    // The noise draw is an integer with a sigma of 1e6, scaled to volts. Every cell draws on
    // every power-up, so the sequence of draws does not depend on the noise sigma.
    task automatic decide();
        real level, offset;
        integer draw;

        offset = 0.0;
        if (MARGIN_EN === 1'b1 && WL_ALL === 1'b1)
            offset = (MARGIN_POL === 1'b0) ? skew : -skew;

        for (int i = 0; i < 256; i++) begin
            draw = $dist_normal(seed, 0, 1000000);
            level = imbalance[i] + offset + noise_sigma * draw * 1.0e-6;
            if (!startup_known || level == 0.0)
                cells[i / 16][i % 16] = 1'bx;
            else
                cells[i / 16][i % 16] = (level > 0.0);
        end

        if (WL_ALL !== 1'b0 && MARGIN_EN !== 1'b1)
            spoil_array("WL_ALL high without MARGIN_EN at the decision");
    endtask

    // power-down
    always @(negedge PWR_EN) begin
        power_epoch++;
        cleared = 1'b0;
        vdda_discharged = 1'b0;
        rdy_raw = 1'b0;
        MID = 1'b0;
        READY <= 1'b0;
        ready_edges = 0;
        for (int r = 0; r < 16; r++)
            cells[r] = 16'bx;
        fork
            discharge(power_epoch);
        join_none
    end

    task automatic discharge(input integer epoch);
        #(T_DISCHARGE_NS);
        if (epoch == power_epoch)
            vdda_discharged = 1'b1;
    endtask

    // clear
    always @(posedge CLEAR) begin
        clear_valid = 1'b0;
        if (PWR_EN !== 1'b0)
            spoil_array("CLEAR with PWR_EN high");
        else if (!vdda_discharged)
            spoil_array("CLEAR before VDDA is discharged");
        else
            clear_valid = 1'b1;
    end

    always @(negedge CLEAR) begin
        if (clear_valid && PWR_EN === 1'b0 && vdda_discharged) begin
            cleared = 1'b1;
            clear_fall_time = $realtime;
        end else begin
            clear_valid = 1'b0;
        end
    end

    // bitline fight
    // Every cell of a column drives the same bitlines when all wordlines are on without the
    // margin drivers, and that holds whenever VDDA is up.
    always @(WL_ALL or MARGIN_EN) begin
        if (WL_ALL !== 1'b0 && MARGIN_EN !== 1'b1 && !(PWR_EN === 1'b0 && vdda_discharged))
            spoil_array("WL_ALL high without MARGIN_EN while VDDA is up");
    end

    // READY
    always @(posedge MARGIN_EN) begin
        READY <= 1'b0;
        ready_edges = 0;
    end

    always @(posedge CLK) begin
        if (rdy_raw && PWR_EN === 1'b1 && MARGIN_EN === 1'b0) begin
            if (ready_edges < 3)
                ready_edges++;
        end else begin
            ready_edges = 0;
        end
        READY <= (ready_edges == 3);
    end

    // setup and hold
    always @(CS or WE or A or D) begin
        last_input_change = $realtime;
        if (access_at_last_rise && $realtime - last_clk_rise < T_HOLD_NS) begin
            timing_violations++;
            $display("keyram_model: %0.1f ns: hold violated on CS, WE, A or D", $realtime);
            Q <= #(T_ACCESS_NS) 16'bx;
            if (WE !== 1'b0)
                spoil_array("write with a hold violation");
        end
    end

    // read and write
    always @(posedge CLK) begin
        last_clk_rise = $realtime;
        access_at_last_rise = (CS !== 1'b0);

        if (CS !== 1'b0) begin
            if ($realtime - last_input_change < T_SETUP_NS) begin
                timing_violations++;
                $display("keyram_model: %0.1f ns: setup violated on CS, WE, A or D", $realtime);
                Q <= #(T_ACCESS_NS) 16'bx;
                if (WE !== 1'b0)
                    spoil_array("write with a setup violation");
            end else if (CS !== 1'b1 || WE === 1'bx || WE === 1'bz || ^A === 1'bx) begin
                Q <= #(T_ACCESS_NS) 16'bx;
                if (WE !== 1'b0)
                    spoil_array("write with an unknown control or address");
            end else if (WE == 1'b0) begin
                if (READY === 1'b1) begin
                    Q <= #(T_ACCESS_NS) cells[A];
                end else begin
                    misuse_count++;
                    $display("keyram_model: %0.1f ns: read before READY", $realtime);
                    Q <= #(T_ACCESS_NS) 16'bx;
                end
            end else begin
                if (READY === 1'b1) begin
                    cells[A] = D;
                end else begin
                    misuse_count++;
                    $display("keyram_model: %0.1f ns: write before READY", $realtime);
                    cells[A] = 16'bx;
                end
            end
        end
    end

endmodule
