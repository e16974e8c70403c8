`timescale 1ns/1ps

module keyram_model_top;

    reg clk = 1'b0;
    reg pwr_en = 1'b0, clear = 1'b0, margin_en = 1'b0, margin_pol = 1'b0, wl_all = 1'b0;
    reg cs = 1'b0, we = 1'b0;
    reg [3:0] a = 4'd0;
    reg [15:0] d = 16'd0;
    wire [15:0] q;
    wire ready, mid;
    integer margin, polarity;

    keyram_model macro (
        .PWR_EN(pwr_en), .READY(ready), .MID(mid), .CLK(clk), .CS(cs), .WE(we), .A(a), .D(d),
        .Q(q), .CLEAR(clear), .MARGIN_EN(margin_en), .MARGIN_POL(margin_pol), .WL_ALL(wl_all)
    );

    always #10 clk = ~clk;

    initial begin
        if (!$value$plusargs("margin=%d", margin))
            margin = 0;
        if (!$value$plusargs("polarity=%d", polarity))
            polarity = 0;

        #300 clear = !$test$plusargs("no_clear");
        #100 clear = 1'b0;
        margin_en = (margin != 0);
        margin_pol = (polarity != 0);
        wl_all = (margin != 0);
        #300 pwr_en = 1'b1;

        wait (mid === 1'b1);
        #20 wl_all = 1'b0;
        #40 margin_en = 1'b0;
        wait (ready === 1'b1);

        for (int row = 0; row < 16; row++) begin
            @(negedge clk);
            cs = 1'b1;
            a = row[3:0];
            @(negedge clk);
            cs = 1'b0;
            $display("row %0d = %h", row, q);
        end
        $display("misuse = %0d", macro.misuse_count);
        $finish;
    end

    initial begin
        #10000 $fatal(1, "keyram_model_top: time-out");
    end

endmodule
