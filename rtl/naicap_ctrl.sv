// naicap trim register and reset sequencer

module naicap_ctrl (
    input  logic       RSTN,
    input  logic       SCLK,
    input  logic       SDI,
    input  logic       CSN,
    input  logic       PHI1,
    output logic [4:0] GAIN,
    output logic       OSIGN,
    output logic [3:0] OFS,
    output logic       RST,
    output logic       SDO
);

    // GAIN = 15, OSIGN = 0, OFS = 0
    localparam logic [9:0] MID_FRAME = 10'b01111_0_0000;
    localparam logic [3:0] WRITE_BITS = 4'd11;
    localparam logic [3:0] READ_BITS = 4'd12;
    localparam logic [1:0] LAST_PERIOD = 2'd3;

    // serial domain, SCLK
    logic [9:0] shift;
    logic [3:0] bits;
    logic       command;
    logic       marker;

    // frame domain, CSN
    logic [9:0] frame;
    logic [4:0] count;
    logic       refused;
    logic       opened;
    logic       closed;
    logic       lag;

    // PHI1 domain
    logic [1:0] reset_sync;
    logic       phase_rstn;
    logic [4:0] count_meta;
    logic [4:0] count_sync;
    logic [4:0] count_seen;
    logic       differs_meta;
    logic       differs_sync;
    logic [1:0] periods;

    logic        selected;
    logic        start;
    logic        clocked;
    logic        write;
    logic        refuse;
    logic        read_done;
    logic [10:0] readback;
    logic        copy;

    function automatic logic [4:0] gray_next(input logic [4:0] gray);
        logic [4:0] binary;
        binary[4] = gray[4];
        for (int i = 3; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        binary = binary + 5'd1;
        return binary ^ (binary >> 1);
    endfunction

    // The next-state logic is written with the conditional operator rather
    // than if, so that an unknown state stays unknown in simulation. With
    // if, a register that RSTN never cleared showed RST as a known 0.

    // mark CSN low and the start of a frame
    // CSN clocks flip-flops only. Taken as data into the bit count's logic,
    // it makes the clock tree builder pad the serial clocks with hundreds of
    // delay buffers. opened and closed differ while CSN is low. lag flips
    // after a frame without an SCLK edge, so that the first SCLK edge of
    // every frame finds marker, lag and opened out of step.
    always_ff @(negedge CSN or negedge RSTN)
        if (!RSTN)
            opened <= 1'b0;
        else
            opened <= !closed;

    assign selected = opened != closed;
    assign start = (marker ^ lag) != opened;

    // count the bits of a frame and shift it in, MSB first
    always_ff @(posedge SCLK or negedge RSTN)
        if (!RSTN) begin
            shift <= '0;
            bits <= '0;
            command <= 1'b0;
            marker <= 1'b0;
        end else begin
            shift <= selected ? {shift[8:0], SDI} : shift;
            bits <= !selected ? bits : start ? 4'd1 : bits == READ_BITS ? bits : bits + 4'd1;
            command <= selected && start ? SDI : command;
            marker <= selected && start ? opened ^ lag : marker;
        end

    // judge the frame on CSN rising
    // A write is a 1 and ten code bits. A read is a 0 and eleven clocks for
    // SDO; a shorter read changes nothing. Anything else, a CSN pulse
    // without SCLK included, is a refused write.
    assign clocked = !start;
    assign write = clocked && command && bits == WRITE_BITS;
    assign refuse = !clocked || (command && bits != WRITE_BITS);
    assign read_done = clocked && !command && bits == READ_BITS;

    always_ff @(posedge CSN or negedge RSTN)
        if (!RSTN) begin
            frame <= MID_FRAME;
            count <= '0;
            refused <= 1'b0;
            closed <= 1'b0;
            lag <= 1'b0;
        end else begin
            frame <= write ? shift : frame;
            count <= write ? gray_next(count) : count;
            refused <= refuse || (refused && !read_done);
            closed <= opened;
            lag <= lag ^ start;
        end

    // shift the codes in use and the flag out on SCLK falling
    // The codes are read from the PHI1 domain without a synchroniser. They
    // change only on a copy, which the datasheet keeps apart from reads.
    assign readback = {GAIN, OSIGN, OFS, refused};

    always_ff @(negedge SCLK or negedge RSTN)
        if (!RSTN)
            SDO <= 1'b0;
        else
            SDO <= !selected ? SDO
                 : !start && !command && bits != 4'd0 && bits < READ_BITS ? readback[4'd11 - bits]
                 : 1'b0;

    // release RSTN on PHI1
    always_ff @(posedge PHI1 or negedge RSTN)
        if (!RSTN)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign phase_rstn = reset_sync[1];

    // bring the count and a change of the frame across
    // The Gray count restarts RST on every write, a rewrite of the codes in
    // use included. It wraps after 32 writes, which PHI1 can miss while it
    // is stopped, so a frame that differs from the codes in use is copied
    // as well.
    always_ff @(posedge PHI1 or negedge phase_rstn)
        if (!phase_rstn) begin
            count_meta <= '0;
            count_sync <= '0;
            differs_meta <= 1'b0;
            differs_sync <= 1'b0;
        end else begin
            count_meta <= count;
            count_sync <= count_meta;
            differs_meta <= frame != {GAIN, OSIGN, OFS};
            differs_sync <= differs_meta;
        end

    // copy the frame and restart RST
    // The frame register is read here without a synchroniser. The CSN edge
    // that stepped the count wrote it at least two PHI1 periods before this
    // copy. A later write whose CSN edge lands on the copy edge can tear the
    // copy, but it steps the count too, so a clean copy follows two or three
    // edges later, and RST stays high from the torn copy until four periods
    // after the clean one. A change is acted on only once RST has run its
    // four periods, because it still shows for two edges after each copy.
    assign copy = count_sync != count_seen || (differs_sync && periods == LAST_PERIOD);

    always_ff @(posedge PHI1 or negedge phase_rstn)
        if (!phase_rstn) begin
            count_seen <= '0;
            {GAIN, OSIGN, OFS} <= MID_FRAME;
            RST <= 1'b1;
            periods <= '0;
        end else begin
            count_seen <= copy ? count_sync : count_seen;
            {GAIN, OSIGN, OFS} <= copy ? frame : {GAIN, OSIGN, OFS};
            RST <= copy || periods != LAST_PERIOD;
            periods <= copy ? 2'd0 : periods == LAST_PERIOD ? periods : periods + 2'd1;
        end

endmodule
