// Reset test of rx_logic
`timescale 1ns / 1ps

module reset_tb;

    logic        rst_n = 1'b1;
    logic        ref_clk = 1'b0;
    logic        ck200 = 1'b0;
    logic [7:0]  dw = 8'h00;
    logic [7:0]  ew = 8'h00;
    logic [7:0]  reg_addr = 8'h00;
    logic [15:0] reg_wdata = 16'h0000;
    logic        reg_write = 1'b0;

    logic [3:0]  band;
    logic [8:0]  fine;
    logic [2:0]  boost;
    logic        pd_en;
    logic        word_clk;
    logic [15:0] word;
    logic        lock;
    logic        timeout;
    logic [15:0] reg_rdata;

    rx_logic dut (
        .rst_n(rst_n), .ref_clk(ref_clk), .ck200(ck200), .dw(dw), .ew(ew),
        .band(band), .fine(fine), .boost(boost), .pd_en(pd_en),
        .word_clk(word_clk), .word(word), .lock(lock), .timeout(timeout),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write),
        .reg_rdata(reg_rdata)
    );

    // Clocks with an uneven ratio, so the crossings see many phases
    always #5.0 ref_clk = ~ref_clk;
    always #2.55 ck200 = ~ck200;

    // Launch a PRBS7 stream on the falling edge of ck200, as the demux does
    logic [6:0] stream = 7'h7f;
    always @(negedge ck200) begin
        for (int k = 0; k < 8; k++) begin
            dw[k]  = stream[5] ^ stream[6];
            ew[k]  = dw[k];
            stream = {stream[5:0], dw[k]};
        end
    end

    localparam int OUTPUT_BITS = 36;
    localparam int REGISTERS = 16;

    logic [OUTPUT_BITS-1:0] port_unknown = '0;
    logic [15:0]            read_unknown [REGISTERS + 1];
    int                     address = 0;
    bit                     watching = 1'b0;
    int                     unknown_bits;

    function automatic logic [OUTPUT_BITS-1:0] port_bits();
        return {band, fine, boost, pd_en, word_clk, word, lock, timeout};
    endfunction

    function automatic int count_unknown();
        int count;
        count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            count += port_unknown[i];
        for (int a = 0; a <= REGISTERS; a++)
            for (int i = 0; i < 16; i++)
                count += read_unknown[a][i];
        return count;
    endfunction

    // Mark every port bit that is x or z
    task automatic check_ports();
        logic [OUTPUT_BITS-1:0] now;
        now = port_bits();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (now[i] !== 1'b0 && now[i] !== 1'b1)
                port_unknown[i] = 1'b1;
    endtask

    // Mark every bit of the register read that is x or z
    task automatic check_read();
        for (int i = 0; i < 16; i++)
            if (reg_rdata[i] !== 1'b0 && reg_rdata[i] !== 1'b1)
                read_unknown[address][i] = 1'b1;
    endtask

    // Check the ports on every edge of both clocks from the first edge in reset on
    always @(ref_clk or ck200) begin
        if (!rst_n && !watching) begin
            watching = 1'b1;
            $display("reset_tb: first clock edge in reset at %0.0f ps", $realtime * 1000.0);
        end
        if (watching)
            check_ports();
    end

    // Check the read on both edges of ref_clk, then step the address as it falls
    always @(posedge ref_clk)
        if (watching)
            check_read();

    always @(negedge ref_clk)
        if (watching) begin
            check_read();
            address  = address == REGISTERS ? 0 : address + 1;
            reg_addr = address == REGISTERS ? 8'hff : address[7:0];
        end

    // Report the bits marked so far
    task automatic report(input string label);
        $display("reset_tb: %s, %0d unknown bits so far", label, count_unknown());
    endtask

    initial begin
        for (int a = 0; a <= REGISTERS; a++)
            read_unknown[a] = '0;

        // Assert reset with a falling edge before the first clock edge. Icarus gives rst_n its
        // declared value with no event, so a reset held from time 0 acts only on each domain's
        // first clock edge, and the first ck200 edge would see the reference domain unknown.
        #1;
        rst_n = 1'b0;
        $display("reset_tb: reset held for 40 reference cycles");
        repeat (40) @(posedge ref_clk);
        report("during reset");

        @(negedge ref_clk);
        rst_n = 1'b1;
        $display("reset_tb: reset released at %0t ps", $time);

        repeat (4) @(posedge ref_clk);
        report("4 reference cycles after release");
        repeat (50) @(posedge ref_clk);
        report("about 90 reference cycles after release");
        repeat (200) @(posedge ref_clk);
        report("about 310 reference cycles after release");
        repeat (300) @(posedge ref_clk);
        report("about 630 reference cycles after release");

        // Refuse a count that never saw reset
        if (!watching)
            $fatal(1, "reset_tb: no clock edge seen in reset");

        unknown_bits = count_unknown();
        if (port_unknown != '0)
            $display("reset_tb: unknown port bits %b (band fine boost pd_en word_clk word lock timeout)",
                     port_unknown);
        for (int a = 0; a <= REGISTERS; a++)
            if (read_unknown[a] != '0)
                $display("reset_tb: unknown read bits %h at address %0d", read_unknown[a], a);
        $display("reset_unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
