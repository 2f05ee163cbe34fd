// naicap_ctrl reset test

`timescale 1ns / 1ps

module naicap_logic_reset_tb;

    localparam realtime CARRIER_NS = 10000.0;
    localparam realtime PHI1_RISE_NS = 1005.0;
    localparam realtime PHI1_HIGH_NS = 3940.0;
    localparam realtime SCLK_NS = 100.0;
    localparam int SYNC_EDGES = 2;
    localparam int RESET_PERIODS = 4;
    localparam logic [9:0] MID_FRAME = {5'd15, 1'b0, 4'd0};

    logic RSTN, SCLK, SDI, CSN, PHI1;
    logic [4:0] GAIN;
    logic OSIGN;
    logic [3:0] OFS;
    logic RST;
    logic SDO;
    bit phase_run;

    int failures;
    int unknown_outputs;
    bit reset_seen;
    int edges;

    naicap_ctrl dut (.*);

    function automatic void fail(string message);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    endfunction

    // Icarus 13 gives $isunknown of a concatenation as 1 with every bit known,
    // so the test takes the reduction XOR, which is X with any bit X or Z.
    function automatic void check_known(string when);
        if ((^{GAIN, OSIGN, OFS, RST, SDO}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.3f us, %s: GAIN=%b OSIGN=%b OFS=%b RST=%b SDO=%b",
                     $realtime / 1000.0, when, GAIN, OSIGN, OFS, RST, SDO);
        end
    endfunction

    function automatic void check_reset(string when);
        if ({GAIN, OSIGN, OFS} !== MID_FRAME || RST !== 1'b1 || SDO !== 1'b0)
            fail($sformatf("%s: GAIN=%b OSIGN=%b OFS=%b RST=%b SDO=%b, expected mid codes, RST high and SDO low",
                           when, GAIN, OSIGN, OFS, RST, SDO));
    endfunction

    // PHI1 as the channel bench's phase source, while phase_run is set
    always begin
        #(PHI1_RISE_NS);
        if (phase_run)
            PHI1 = 1'b1;
        #(PHI1_HIGH_NS);
        if (phase_run)
            PHI1 = 1'b0;
        #(CARRIER_NS - PHI1_RISE_NS - PHI1_HIGH_NS);
    end

    always @(posedge PHI1)
        edges++;

    // every output change and every PHI1 edge after the first assertion
    always @(GAIN, OSIGN, OFS, RST, SDO, posedge PHI1, negedge PHI1) begin
        #0.001;
        if (reset_seen)
            check_known("output change or PHI1 edge");
    end

    task automatic wait_edge(int edge_number);
        while (edges < edge_number) begin
            @(posedge PHI1);
            #0.5;
        end
        #0.5;
    endtask

    task automatic assert_reset(string when);
        RSTN = 1'b0;
        reset_seen = 1'b1;
        #0.001;
        check_known(when);
        check_reset(when);
    endtask

    // RST released SYNC_EDGES + RESET_PERIODS edges after RSTN rises
    task automatic expect_release(int start_edge);
        wait_edge(start_edge + SYNC_EDGES + RESET_PERIODS - 1);
        if (RST !== 1'b1)
            fail("RST released before the synchroniser and four periods");
        wait_edge(start_edge + SYNC_EDGES + RESET_PERIODS);
        if (RST !== 1'b0)
            fail("RST still high after the synchroniser and four periods");
    endtask

    // clock the first count bits of a frame, MSB first, sampling SDO ahead
    // of each rising edge
    task automatic clock_bits(logic [11:0] bits, int count, output logic [11:0] sampled);
        sampled = '0;
        for (int i = 11; i > 11 - count; i--) begin
            SDI = bits[i];
            #(SCLK_NS / 2);
            sampled = {sampled[10:0], SDO};
            SCLK = 1'b1;
            #(SCLK_NS / 2);
            SCLK = 1'b0;
        end
    endtask

    task automatic show(string when);
        $display("  %s: GAIN=%b OSIGN=%b OFS=%b RST=%b SDO=%b", when, GAIN, OSIGN, OFS, RST, SDO);
    endtask

    initial begin
        int start_edge;
        logic [11:0] sampled;

        // RSTN never asserted: the outputs are reported, not counted, because
        // the datasheet requires RSTN low while the supply ramps. Flip-flops
        // power up in any state, so the RTL must show them unknown, and RST
        // must not read as a known level while the codes are unknown.
        $display("RSTN never asserted");
        {RSTN, SCLK, SDI, CSN, PHI1} = 5'b10010;
        phase_run = 1'b1;
        wait_edge(8);
        show("after 8 PHI1 periods");
        if ((^{GAIN, OSIGN, OFS}) === 1'bx && RST !== 1'bx)
            fail($sformatf("RST reads %b with the codes unknown", RST));
        CSN = 1'b0;
        clock_bits({1'b1, 10'b10101_1_0110, 1'b0}, 11, sampled);
        CSN = 1'b1;
        wait_edge(edges + SYNC_EDGES + RESET_PERIODS + 2);
        show("after a write and 8 PHI1 periods");
        if ((^{GAIN, OSIGN, OFS}) === 1'bx && RST !== 1'bx)
            fail($sformatf("RST reads %b with the codes unknown", RST));
        CSN = 1'b0;
        clock_bits(12'd0, 12, sampled);
        CSN = 1'b1;
        $display("  read: %b", sampled[10:0]);
        phase_run = 1'b0;
        #(CARRIER_NS);

        // every input unknown at power-up, then RSTN asserted alone
        $display("RSTN asserted with every other input unknown");
        {RSTN, SCLK, SDI, CSN, PHI1} = 'x;
        #10;
        assert_reset("RSTN low, other inputs unknown");

        // unknown serial traffic and PHI1 toggling while RSTN is low
        $display("unknown serial traffic and PHI1 with RSTN low");
        for (int i = 0; i < 20; i++) begin
            #(SCLK_NS / 2) SCLK = 1'b1;
            PHI1 = i[0];
            #(SCLK_NS / 2) SCLK = 1'b0;
        end
        CSN = 1'b0;
        clock_bits(12'bx, 12, sampled);
        CSN = 1'bx;
        #100;
        check_reset("after unknown traffic with RSTN low");

        // idle inputs, PHI1 running, RSTN released on a PHI1 rising edge
        $display("RSTN released on a PHI1 edge");
        {SCLK, SDI, CSN, PHI1} = 4'b0010;
        phase_run = 1'b1;
        @(posedge PHI1);
        RSTN = 1'b1;
        #0.5;
        start_edge = edges;
        wait_edge(start_edge + SYNC_EDGES + RESET_PERIODS - 2);
        if (RST !== 1'b1)
            fail("RST released too early after a release on a PHI1 edge");
        wait_edge(start_edge + SYNC_EDGES + RESET_PERIODS);
        if (RST !== 1'b0)
            fail("RST still high after a release on a PHI1 edge");

        // a write, then RSTN pulsed after four bits of the next one; the
        // rest of that frame is ignored, and no flag is set
        $display("RSTN pulsed in the middle of a frame");
        CSN = 1'b0;
        clock_bits({1'b1, 10'b10101_1_0110, 1'b0}, 11, sampled);
        CSN = 1'b1;
        wait_edge(edges + SYNC_EDGES + RESET_PERIODS + 2);
        if ({GAIN, OSIGN, OFS} !== 10'b10101_1_0110 || RST !== 1'b0)
            fail("first frame not applied");
        CSN = 1'b0;
        clock_bits({1'b1, 10'b00110_0_1001, 1'b0}, 4, sampled);
        assert_reset("RSTN low in a frame");
        #200;
        RSTN = 1'b1;
        start_edge = edges;
        clock_bits({7'b1001001, 5'b0}, 7, sampled);
        CSN = 1'b1;
        expect_release(start_edge);
        wait_edge(start_edge + SYNC_EDGES + RESET_PERIODS + 4);
        if ({GAIN, OSIGN, OFS} !== MID_FRAME || RST !== 1'b0)
            fail($sformatf("frame cut by RSTN: GAIN=%b OSIGN=%b OFS=%b RST=%b, expected mid codes and RST low",
                           GAIN, OSIGN, OFS, RST));
        CSN = 1'b0;
        clock_bits(12'd0, 12, sampled);
        CSN = 1'b1;
        if (sampled[10:0] !== {MID_FRAME, 1'b0})
            fail($sformatf("read after the cut frame gave %b, expected the mid codes and no flag",
                           sampled[10:0]));

        // RSTN asserted while PHI1 is high, released with PHI1 stopped
        $display("RSTN released with PHI1 stopped");
        @(posedge PHI1);
        #1000;
        assert_reset("RSTN low with PHI1 high");
        @(negedge PHI1);
        phase_run = 1'b0;
        #20000;
        RSTN = 1'b1;
        #50000;
        check_known("PHI1 stopped");
        check_reset("RSTN released, PHI1 stopped");
        phase_run = 1'b1;
        expect_release(edges);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // stop a bench that hangs; the cases above end near 0.5 ms
    initial begin
        #(5_000_000);
        fail("time limit of 5 ms reached");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
