// naicap_ctrl bench around the channel model

`timescale 1ns / 1ps

module naicap_logic_tb;

    // PHI1 as the channel bench's phase source: 10 ns edges, high 3.93 us,
    // starting 1 us after each rising carrier edge, timed here at mid-edge
    localparam realtime CARRIER_NS = 10000.0;
    localparam realtime PHI1_RISE_NS = 1005.0;
    localparam realtime PHI1_HIGH_NS = 3940.0;

    // serial port at its fastest, SCLK = 10 MHz; a write takes CSN high for
    // a clock, then 11 clocks and half a clock of CSN low on either side
    localparam realtime SCLK_NS = 100.0;
    localparam realtime FRAME_NS = 13 * SCLK_NS;
    localparam int WRITE_BITS = 11;
    localparam int READ_BITS = 12;

    localparam int SYNC_EDGES = 2;
    localparam int RESET_PERIODS = 4;
    localparam logic [9:0] MID_FRAME = {5'd15, 1'b0, 4'd0};

    // Readings are held to 10 % and 3 fF of the nominal channel, because the
    // real-number model's gain and offset move with its corner. A wrong
    // gain code or offset sign moves them by far more.
    localparam real IMBALANCE_FF = 20.0;
    localparam realtime SETTLE_NS = 250000.0;
    localparam real TOLERANCE_FRACTION = 0.1;
    localparam real TOLERANCE_V = 6e-3;

    logic RSTN, SCLK, SDI, CSN, PHI1;
    logic [4:0] GAIN;
    logic OSIGN;
    logic [3:0] OFS;
    logic RST;
    logic SDO;
    real imbalance_ff;
    real out_v;
    bit phase_run;

    int failures;
    int unknown_outputs;
    bit reset_seen;

    int edges;
    realtime edge_time;
    int rst_falls;
    int rst_fall_edge;
    int rst_rises;

    // The wrap cases shift faster than the interface allows, to fit more
    // than 32 writes between two PHI1 edges.
    realtime sclk_ns = SCLK_NS;
    bit sdo_may_hold;

    naicap_ctrl dut (.*);

    // The channel model. The sign-off compiles model/naicap_model.sv with
    // parameters from block runs; the tests, which run no SPICE, compile
    // benches/logic_channel_stub.sv, which has the same interface.
    naicap_model channel (
        .imbalance_ff(imbalance_ff),
        .gain(GAIN),
        .osign(OSIGN),
        .ofs(OFS),
        .rst(RST),
        .out_v(out_v)
    );

    function automatic logic [9:0] codes();
        return {GAIN, OSIGN, OFS};
    endfunction

    function automatic string describe(logic [9:0] frame);
        return $sformatf("GAIN=%0d OSIGN=%0d OFS=%0d", frame[9:5], frame[4], frame[3:0]);
    endfunction

    function automatic void fail(string message);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    endfunction

    function automatic real expected_v(logic [9:0] frame);
        real offset_ff;
        offset_ff = (frame[4] ? -2.3 : 2.3) * frame[3:0];
        return 2e-3 * 150.5 / (118.3 + 2.15 * frame[9:5]) * (IMBALANCE_FF + offset_ff);
    endfunction

    // PHI1 runs while phase_run is set
    initial PHI1 = 1'b0;
    always begin
        #(PHI1_RISE_NS);
        if (phase_run)
            PHI1 = 1'b1;
        #(PHI1_HIGH_NS);
        PHI1 = 1'b0;
        #(CARRIER_NS - PHI1_RISE_NS - PHI1_HIGH_NS);
    end

    // count PHI1 edges
    always @(posedge PHI1) begin
        edges++;
        edge_time = $realtime;
    end

    // codes change on a PHI1 edge only with RST high
    always @(GAIN, OSIGN, OFS) begin
        if (reset_seen && RSTN === 1'b1 && edge_time == $realtime) begin
            #0.001;
            if (RST !== 1'b1)
                fail($sformatf("codes changed to %s with RST low", describe(codes())));
        end
    end

    // record RST releases and restarts
    always @(negedge RST) begin
        rst_falls++;
        rst_fall_edge = edges;
    end

    always @(posedge RST)
        rst_rises++;

    // count unknown outputs after the first RSTN assertion
    // Icarus 13 gives $isunknown of a concatenation as 1 with every bit known,
    // so the test takes the reduction XOR, which is X with any bit X or Z.
    always @(GAIN, OSIGN, OFS, RST, SDO, reset_seen, posedge PHI1, negedge SCLK) begin
        #0.001;
        if (reset_seen && (^{GAIN, OSIGN, OFS, RST, SDO}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.3f us: GAIN=%b OSIGN=%b OFS=%b RST=%b SDO=%b",
                     $realtime / 1000.0, GAIN, OSIGN, OFS, RST, SDO);
        end
    end

    // wait for a PHI1 edge by number, then 1 ns for its outputs
    task automatic wait_edge(int edge_number);
        while (edges < edge_number) begin
            @(posedge PHI1);
            #0.5;
        end
        #0.5;
    endtask

    // wait for the next PHI1 rising edge, then offset_ns
    task automatic after_edge(realtime offset_ns);
        @(posedge PHI1);
        #(offset_ns);
    endtask

    // shift a frame of length bits, MSB first, sampling SDO ahead of each
    // SCLK rising edge as the host would
    task automatic shift_frame(logic [15:0] bits, int length, output logic [15:0] sampled);
        sampled = '0;
        if (!sdo_may_hold && SDO !== 1'b0)
            fail("SDO not low between frames");
        sdo_may_hold = 1'b0;
        #(sclk_ns);
        CSN = 1'b0;
        #(sclk_ns / 2);
        for (int i = length - 1; i >= 0; i--) begin
            SDI = bits[i];
            #(sclk_ns / 2);
            sampled = {sampled[14:0], SDO};
            SCLK = 1'b1;
            #(sclk_ns / 2);
            SCLK = 1'b0;
        end
        #(sclk_ns / 2);
        CSN = 1'b1;
        SDI = 1'b0;
    endtask

    // write: a 1, then the ten code bits
    task automatic send_frame(logic [9:0] frame, output int latch_edge);
        logic [15:0] sampled;
        shift_frame({6'd0, 1'b1, frame}, WRITE_BITS, sampled);
        latch_edge = edges;
    endtask

    // read: a 0, then eleven clocks for the codes and the refusal flag
    task automatic read_frame(output logic [9:0] codes_read, output logic flag_read);
        logic [15:0] sampled;
        shift_frame(16'd0, READ_BITS, sampled);
        {codes_read, flag_read} = sampled[10:0];
    endtask

    task automatic check_read(logic [9:0] frame, logic flag, string when);
        logic [9:0] codes_read;
        logic flag_read;
        read_frame(codes_read, flag_read);
        if (codes_read !== frame || flag_read !== flag)
            fail($sformatf("%s: read %s flag %b, expected %s flag %b", when, describe(codes_read),
                           flag_read, describe(frame), flag));
    endtask

    // no copy and no RST restart for as long as a copy and its RST would take
    task automatic expect_quiet(logic [9:0] frame, int rises_before, string when);
        wait_edge(edges + SYNC_EDGES + RESET_PERIODS + 2);
        check_codes(frame, when);
        if (rst_rises != rises_before || RST !== 1'b0)
            fail($sformatf("%s: RST restarted %0d times, now %b", when, rst_rises - rises_before, RST));
    endtask

    task automatic check_codes(logic [9:0] frame, string when);
        if (codes() !== frame)
            fail($sformatf("%s: %s, expected %s", when, describe(codes()), describe(frame)));
    endtask

    // The last frame is copied on the third PHI1 edge after its latch, two
    // edges through the synchroniser and one to compare, and RST is released
    // once, four periods after that copy. A copy that repeats the codes of an
    // earlier one shows only in RST, so RST is timed from the latch. A frame
    // latched on an edge itself (on_edge) may be copied one edge sooner.
    task automatic expect_applied(logic [9:0] frame, int latch_edge, int falls_before,
                                  bit on_edge = 1'b0);
        int copy;
        copy = latch_edge + SYNC_EDGES + 1;
        wait_edge(copy);
        check_codes(frame, "not applied by the third PHI1 edge");
        if (RST !== 1'b1)
            fail("RST low after the copy");
        wait_edge(copy + RESET_PERIODS);
        if (RST !== 1'b0)
            fail($sformatf("RST still high at edge %0d, copy at edge %0d", copy + RESET_PERIODS, copy));
        else if (rst_fall_edge != copy + RESET_PERIODS
                 && !(on_edge && rst_fall_edge == copy + RESET_PERIODS - 1))
            fail($sformatf("RST released at edge %0d, copy at edge %0d", rst_fall_edge, copy));
        if (rst_falls != falls_before + 1)
            fail($sformatf("RST released %0d times, once expected", rst_falls - falls_before));
    endtask

    task automatic check_reading(logic [9:0] frame);
        real expected;
        real limit;
        #(SETTLE_NS);
        expected = expected_v(frame);
        limit = TOLERANCE_FRACTION * (expected < 0 ? -expected : expected) + TOLERANCE_V;
        $display("  reading %.2f mV, nominal %.2f mV", out_v * 1e3, expected * 1e3);
        if (!(out_v >= expected - limit && out_v <= expected + limit))
            fail($sformatf("reading %.2f mV, nominal %.2f mV for %s", out_v * 1e3,
                           expected * 1e3, describe(frame)));
    endtask

    initial begin
        int latch_edge;
        int falls_before;
        int start_edge;
        int rises_before;
        logic [9:0] frame;
        logic [9:0] last;
        logic [9:0] in_use;
        logic [15:0] sampled;

        RSTN = 1'bx;
        SCLK = 1'b0;
        SDI = 1'b0;
        CSN = 1'b1;
        phase_run = 1'b0;
        imbalance_ff = IMBALANCE_FF;

        // power-up with PHI1 stopped and RSTN released early
        $display("C4: RSTN released before PHI1 runs");
        #10 RSTN = 1'b0;
        reset_seen = 1'b1;
        #1;
        check_codes(MID_FRAME, "RSTN low");
        if (RST !== 1'b1)
            fail("RST low with RSTN low");
        #(20000);
        RSTN = 1'b1;
        #(50000);
        check_codes(MID_FRAME, "RSTN released, PHI1 stopped");
        if (RST !== 1'b1)
            fail("RST low before PHI1 runs");
        phase_run = 1'b1;
        start_edge = edges;
        wait_edge(start_edge + SYNC_EDGES + RESET_PERIODS);
        if (RST !== 1'b0 || rst_falls != 1 || rst_fall_edge != start_edge + SYNC_EDGES + RESET_PERIODS)
            fail($sformatf("RST released %0d times, last at edge %0d, expected once at edge %0d",
                           rst_falls, rst_fall_edge, start_edge + SYNC_EDGES + RESET_PERIODS));
        check_codes(MID_FRAME, "after start-up");
        check_read(MID_FRAME, 1'b0, "read after start-up");
        check_reading(MID_FRAME);

        // R5: two frames 6 us apart within one PHI1 period, then across an edge
        $display("R5: two frames 6 us apart");
        falls_before = rst_falls;
        after_edge(500);
        send_frame({5'd3, 1'b1, 4'd2}, latch_edge);
        #(6000 - FRAME_NS);
        last = {5'd31, 1'b0, 4'd15};
        send_frame(last, latch_edge);
        expect_applied(last, latch_edge, falls_before);
        check_reading(last);

        falls_before = rst_falls;
        after_edge(7000);
        send_frame({5'd8, 1'b0, 4'd1}, latch_edge);
        #(6000 - FRAME_NS);
        last = {5'd22, 1'b1, 4'd5};
        send_frame(last, latch_edge);
        expect_applied(last, latch_edge, falls_before);

        // S2: four frames 2 us apart at 10 MHz
        $display("S2: four frames 2 us apart");
        falls_before = rst_falls;
        after_edge(500);
        for (int i = 0; i < 4; i++) begin
            last = {5'(4 * i + 1), 1'b1, 4'(15 - i)};
            if (i < 3) begin
                send_frame(last, latch_edge);
                #(2000 - FRAME_NS);
            end else begin
                last = {5'd0, 1'b1, 4'd15};
                send_frame(last, latch_edge);
            end
        end
        expect_applied(last, latch_edge, falls_before);
        check_reading(last);

        // S2 again with the burst across a PHI1 edge
        falls_before = rst_falls;
        after_edge(5000);
        for (int i = 0; i < 4; i++) begin
            last = {5'(30 - 3 * i), 1'(i), 4'(i + 6)};
            send_frame(last, latch_edge);
            if (i < 3)
                #(2000 - FRAME_NS);
        end
        expect_applied(last, latch_edge, falls_before);

        // frames while RST is high: copied before RST would fall, and on the
        // very edge where it would fall
        $display("frame during RST");
        falls_before = rst_falls;
        after_edge(500);
        send_frame({5'd12, 1'b0, 4'd9}, latch_edge);
        wait_edge(latch_edge + SYNC_EDGES + 1);
        #(4000);
        last = {5'd17, 1'b1, 4'd3};
        send_frame(last, latch_edge);
        expect_applied(last, latch_edge, falls_before);

        falls_before = rst_falls;
        after_edge(500);
        send_frame({5'd6, 1'b0, 4'd12}, latch_edge);
        wait_edge(latch_edge + SYNC_EDGES + 2);
        #(4000);
        last = {5'd25, 1'b0, 4'd4};
        send_frame(last, latch_edge);
        expect_applied(last, latch_edge, falls_before);
        check_reading(last);

        // a frame latched on the very PHI1 edge that copies the one before
        $display("frame latched on a copy edge");
        falls_before = rst_falls;
        after_edge(500);
        send_frame({5'd9, 1'b1, 4'd11}, latch_edge);
        wait_edge(latch_edge + SYNC_EDGES);
        #(CARRIER_NS - 1 - FRAME_NS);
        last = {5'd27, 1'b0, 4'd6};
        send_frame(last, latch_edge);
        latch_edge = edges;
        if (edge_time != $realtime)
            latch_edge++;
        expect_applied(last, latch_edge, falls_before, 1'b1);

        // every gain code once; 32 frames also take the count through both
        // steps that change its top bit alone
        $display("gain codes 0 to 31");
        for (int code = 0; code < 32; code++) begin
            falls_before = rst_falls;
            frame = {5'(code), 1'(code % 2), 4'(15 - code % 16)};
            after_edge(2000 + 250 * (code % 8));
            send_frame(frame, latch_edge);
            expect_applied(frame, latch_edge, falls_before);
        end
        check_reading(frame);

        // a rewrite of the codes in use restarts RST, through every step of
        // the count
        $display("the codes in use written 32 times");
        for (int i = 0; i < 32; i++) begin
            falls_before = rst_falls;
            after_edge(1000 + 500 * (i % 4));
            send_frame(frame, latch_edge);
            expect_applied(frame, latch_edge, falls_before);
        end

        // read before and after the copy: the codes in use, not the frame
        $display("F6: read after a write");
        falls_before = rst_falls;
        in_use = codes();
        after_edge(500);
        last = {5'd11, 1'b1, 4'd13};
        send_frame(last, latch_edge);
        check_read(in_use, 1'b0, "read ahead of the copy");
        expect_applied(last, latch_edge, falls_before);
        check_read(last, 1'b0, "read after the copy");

        // a read changes nothing and restarts no RST
        $display("F6: read changes nothing");
        rises_before = rst_rises;
        after_edge(2000);
        check_read(last, 1'b0, "second read");
        expect_quiet(last, rises_before, "after a read");

        // writes of the wrong length and a CSN pulse without SCLK are refused
        $display("F6: writes of 9, 10 and 12 bits and a CSN pulse without SCLK");
        for (int length = 9; length <= 13; length++) begin
            if (length == WRITE_BITS)
                continue;
            rises_before = rst_rises;
            after_edge(1500);
            if (length < 13)
                shift_frame(16'hffff, length, sampled);
            else begin
                #(SCLK_NS);
                CSN = 1'b0;
                #(SCLK_NS);
                CSN = 1'b1;
            end
            expect_quiet(last, rises_before, $sformatf("refused frame of %0d bits", length < 13 ? length : 0));
            check_read(last, 1'b1, $sformatf("read after a frame of %0d bits", length < 13 ? length : 0));
            check_read(last, 1'b0, "second read after a refused frame");
        end

        // a refused write still sets the flag after a good write, and a read
        // cut short leaves it set
        $display("F6: flag kept by a later write and by a read cut short");
        after_edge(1500);
        shift_frame(16'h0355, 10, sampled);
        falls_before = rst_falls;
        last = {5'd20, 1'b0, 4'd7};
        send_frame(last, latch_edge);
        expect_applied(last, latch_edge, falls_before);
        rises_before = rst_rises;
        shift_frame(16'd0, 6, sampled);
        sdo_may_hold = 1'b1;
        if (sampled[4:0] !== last[9:5])
            fail($sformatf("read cut short gave GAIN=%0d, expected %0d", sampled[4:0], last[9:5]));
        expect_quiet(last, rises_before, "after a read cut short");
        check_read(last, 1'b1, "read after a read cut short");
        check_read(last, 1'b0, "read after the flag was read");

        // SCLK edges while CSN is high, as on a shared bus, are ignored: SDO
        // holds the bit that a read cut short left on it
        $display("F6: SCLK edges with CSN high after a read cut short");
        rises_before = rst_rises;
        after_edge(1500);
        shift_frame(16'd0, 3, sampled);
        sdo_may_hold = 1'b1;
        begin
            logic held;
            held = SDO;
            SDI = 1'b1;
            for (int i = 0; i < 7; i++) begin
                #(SCLK_NS / 2) SCLK = 1'b1;
                #(SCLK_NS / 2) SCLK = 1'b0;
                #1;
                if (SDO !== held)
                    fail("SDO moved by SCLK with CSN high");
            end
            SDI = 1'b0;
        end
        expect_quiet(last, rises_before, "after SCLK edges with CSN high");
        falls_before = rst_falls;
        after_edge(1500);
        last = {5'd7, 1'b1, 4'd2};
        send_frame(last, latch_edge);
        expect_applied(last, latch_edge, falls_before);
        check_read(last, 1'b0, "read after SCLK edges with CSN high");

        // more than 32 writes between two PHI1 edges: exactly 32 returns the
        // Gray count to where it was, 33 steps it once
        sclk_ns = 20.0;
        for (int writes = 32; writes <= 33; writes++) begin
            $display("F6: %0d writes between two PHI1 edges at 50 MHz", writes);
            falls_before = rst_falls;
            after_edge(100);
            start_edge = edges;
            for (int i = 0; i < writes; i++) begin
                frame = {5'(i), 1'(writes - i), 4'(i + writes)};
                send_frame(frame, latch_edge);
            end
            if (edges != start_edge)
                fail("the writes ran across a PHI1 edge");
            expect_applied(frame, latch_edge, falls_before);
        end

        // more than 32 writes while PHI1 is stopped
        for (int lap = 0; lap < 2; lap++) begin
            int writes;
            writes = lap ? 64 : 40;
            $display("F6: %0d writes while PHI1 is stopped", writes);
            falls_before = rst_falls;
            in_use = codes();
            after_edge(5000);
            phase_run = 1'b0;
            #(20000);
            for (int i = 0; i < writes; i++) begin
                frame = {5'(31 - i), 1'(i), 4'(3 * i)};
                send_frame(frame, latch_edge);
            end
            #(20000);
            check_read(in_use, 1'b0, "read while PHI1 is stopped");
            phase_run = 1'b1;
            expect_applied(frame, latch_edge, falls_before);
        end

        // 64 writes while PHI1 is stopped that end on the codes in use
        // The copy needs no change of the codes, and the count is back where
        // it was, so RST is not restarted; the bench reports which it did.
        $display("F6: 64 writes while PHI1 is stopped, the last one equal to the codes in use");
        in_use = codes();
        rises_before = rst_rises;
        after_edge(5000);
        phase_run = 1'b0;
        #(20000);
        for (int i = 0; i < 64; i++) begin
            frame = i == 63 ? in_use : {5'(i), 1'(i + 1), 4'(i)};
            send_frame(frame, latch_edge);
        end
        phase_run = 1'b1;
        wait_edge(latch_edge + SYNC_EDGES + RESET_PERIODS + 2);
        check_codes(in_use, "64 writes ending on the codes in use");
        $display("  RST restarted %0d times", rst_rises - rises_before);
        sclk_ns = SCLK_NS;
        check_read(in_use, 1'b0, "read after the writes");

        // RSTN during operation: mid codes and RST at once, no stale copy
        $display("RSTN asserted in operation");
        after_edge(3300);
        RSTN = 1'b0;
        #1;
        check_codes(MID_FRAME, "RSTN low in operation");
        if (RST !== 1'b1)
            fail("RST low with RSTN low in operation");
        send_frame({5'd2, 1'b1, 4'd1}, latch_edge);
        #(25000);
        check_codes(MID_FRAME, "frame sent with RSTN low");
        falls_before = rst_falls;
        RSTN = 1'b1;
        start_edge = edges;
        wait_edge(start_edge + SYNC_EDGES + RESET_PERIODS + 3);
        if (rst_falls != falls_before + 1 || rst_fall_edge != start_edge + SYNC_EDGES + RESET_PERIODS)
            fail($sformatf("RST released %0d times, last at edge %0d, expected once at edge %0d",
                           rst_falls - falls_before, rst_fall_edge,
                           start_edge + SYNC_EDGES + RESET_PERIODS));
        check_codes(MID_FRAME, "after RSTN in operation");

        // a frame sent after RSTN rises but before PHI1 runs is applied
        $display("frame before PHI1 runs");
        phase_run = 1'b0;
        #(30000);
        RSTN = 1'b0;
        #(5000);
        RSTN = 1'b1;
        #(5000);
        falls_before = rst_falls;
        last = {5'd19, 1'b1, 4'd7};
        send_frame(last, latch_edge);
        #(20000);
        if (RST !== 1'b1)
            fail("RST low before PHI1 runs");
        phase_run = 1'b1;
        expect_applied(last, latch_edge + SYNC_EDGES, falls_before);
        check_reading(last);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stop a bench that hangs. The cases above end near 9 ms.
    initial begin
        #(20_000_000);
        fail("time limit of 20 ms reached");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
