// sinc3_tb: the self-checking bench of the decimator (Icarus, iverilog -g2012), run by
// model/sinc3_tb.py in its run folder, which holds the three files it reads:
//   plan.txt   first line: segments, SYNC_EDGES, LATENCY, FIRST_NEWEST, R (model/sinc3.py's
//              alignment with the RTL); then one line a segment: its samples and its words
//   bits.mem   the segments' bitstreams, one after the other, one bit a line ($readmemh)
//   words.mem  the model's words for them, 26-bit two's complement in hex ($readmemh)
//
// Each segment starts from a reset: rst_n is asserted between clk edges, held, released between
// edges; after the synchroniser's SYNC_EDGES edges, sample i of the segment is driven at the
// falling edge before rising edge i (edge 0 the segment's first sample). Word j is read on the
// rising edge where dvalid is high, which must be edge FIRST_NEWEST + R j + LATENCY + 1, and
// compared with the model's word j, every word from the first (the model takes x = 0 before the
// segment, which is the zero state that reset leaves). After a segment's last sample the bench
// clocks LATENCY + 1 more edges (filler bits) to read its last word, then asserts the next reset.
// bs is x while rst_n is low and through the synchroniser's edges: no word may depend on it.
// The first assertion is at 100 ns, before the first rising edge (500 ns).
//
// It prints, one a line:
//   FAIL <what>                   the first MAX_REPORTS failures
//   SEGMENT <s> failures <n> words <n>   at each segment's end: its failures, its words read
//   RESULT <name> <integer>       failures, words_checked, words_expected, reset_unknowns,
//                                 segments, samples, resets
//   DONE
// failures: words that differ from the model's (x or z included), words read at another edge
// than the model's alignment says, words missing at a segment's end, and words read outside a
// segment (dvalid high with no word expected). words_checked: model words compared with an RTL
// word. reset_unknowns: bits of dout and dvalid that are x or z at any clk edge, rising or
// falling, from the first assertion of rst_n on, and 1 ps after each assertion and each release.
`timescale 1ns/1ps
module sinc3_tb;
    localparam int MAX_BITS    = 1 << 18;
    localparam int MAX_WORDS   = 1 << 13;
    localparam int MAX_SEGS    = 64;
    localparam int MAX_REPORTS = 20;
    localparam real T_CLK      = 1000.0;              // 1 MHz

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        bs    = 1'bx;
    wire  [25:0] dout;
    wire         dvalid;

    sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bs), .dout(dout), .dvalid(dvalid));

    always #(T_CLK / 2) clk = ~clk;                   // rising edges at 500 ns + k us

    // ---- the plan and the model's data ------------------------------------------------------
    logic        bits  [0:MAX_BITS-1];
    logic [25:0] words [0:MAX_WORDS-1];
    int nseg, sync_edges, latency, first_newest, r;
    int seg_bits  [0:MAX_SEGS-1];
    int seg_words [0:MAX_SEGS-1];
    int total_bits, total_words;

    // Reset timing, by segment (cycled): assertion this long after a rising edge, held this long.
    // No assertion or release falls on an edge (500 ns apart); 120 + 300 is a pulse between two
    // edges, which only the asynchronous assertion can see.
    // (Functions rather than initialised arrays: Icarus 12 cannot initialise a whole array.)
    function automatic real rst_at(input int s);
        case (s % 5)
            0: return 100.0;
            1: return 300.0;
            2: return 730.0;
            3: return 120.0;
            default: return 910.0;
        endcase
    endfunction
    function automatic real rst_hold(input int s);
        case (s % 5)
            0: return 2720.0;
            1: return 3300.0;
            2: return 2650.0;
            3: return 300.0;
            default: return 5170.0;
        endcase
    endfunction

    // ---- counters -------------------------------------------------------------------------
    int failures = 0, words_checked = 0, reset_unknowns = 0, resets = 0, reports = 0;
    bit armed = 1'b0;             // set at the first assertion of rst_n
    bit in_seg = 1'b0;            // words are expected
    int ncyc = 0;                 // index of the next rising edge of clk
    int seg_edge0 = 0;            // index of the rising edge of the segment's sample 0
    int wbase = 0, widx = 0, nwords_seg = 0, seg = 0, seg_fail0 = 0;

    function automatic int unknown_bits();
        int n = 0;
        for (int i = 0; i < 26; i++) if (dout[i] !== 1'b0 && dout[i] !== 1'b1) n++;
        if (dvalid !== 1'b0 && dvalid !== 1'b1) n++;
        return n;
    endfunction

    task automatic report(input string what);
        if (reports < MAX_REPORTS) $display("FAIL %s", what);
        reports++;
    endtask

    // Word check and unknowns at each rising edge (the values a reader clocked by clk takes).
    always @(posedge clk) begin
        if (armed) reset_unknowns += unknown_bits();
        if (dvalid === 1'b1) begin
            if (!in_seg || widx >= nwords_seg) begin
                failures++;
                report($sformatf("segment %0d: a word read at edge %0d with none expected (dout %0d)",
                                 seg, ncyc - seg_edge0, $signed(dout)));
            end else begin
                int at;
                at = seg_edge0 + first_newest + r * widx + latency + 1;
                words_checked++;
                if (ncyc != at) begin
                    failures++;
                    report($sformatf("segment %0d word %0d: read at edge %0d, the model's alignment says %0d",
                                     seg, widx, ncyc - seg_edge0, at - seg_edge0));
                end else if (dout !== words[wbase + widx]) begin
                    failures++;
                    report($sformatf("segment %0d word %0d: dout %0d (%h), model %0d",
                                     seg, widx, $signed(dout), dout, $signed(words[wbase + widx])));
                end
                widx++;
            end
        end
        ncyc++;
    end

    always @(negedge clk) if (armed) reset_unknowns += unknown_bits();

    // Assert rst_n now, hold it, release it; outputs read 1 ps after each change.
    task automatic pulse_reset(input real hold);
        bs = 1'bx;
        rst_n = 1'b0;
        armed = 1'b1;
        resets++;
        #0.001 reset_unknowns += unknown_bits();
        #(hold - 0.001) rst_n = 1'b1;
        #0.001 reset_unknowns += unknown_bits();
    endtask

    initial begin : main
        int fd, n, base;
        fd = $fopen("plan.txt", "r");
        if (fd == 0) $fatal(1, "plan.txt: cannot open");
        n = $fscanf(fd, "%d %d %d %d %d\n", nseg, sync_edges, latency, first_newest, r);
        if (n != 5 || nseg < 1 || nseg > MAX_SEGS || r < 1) $fatal(1, "plan.txt: bad first line");
        total_bits = 0;
        total_words = 0;
        for (int s = 0; s < nseg; s++) begin
            n = $fscanf(fd, "%d %d\n", seg_bits[s], seg_words[s]);
            if (n != 2 || seg_bits[s] < 1 || seg_words[s] < 0) $fatal(1, "plan.txt: bad segment line %0d", s);
            total_bits += seg_bits[s];
            total_words += seg_words[s];
        end
        $fclose(fd);
        if (total_bits > MAX_BITS || total_words > MAX_WORDS || total_words < 1)
            $fatal(1, "plan.txt: %0d samples and %0d words do not fit the bench", total_bits, total_words);
        $readmemh("bits.mem", bits, 0, total_bits - 1);
        $readmemh("words.mem", words, 0, total_words - 1);
        for (int i = 0; i < total_bits; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) $fatal(1, "bits.mem: sample %0d is not 0 or 1", i);
        for (int i = 0; i < total_words; i++)
            if ($isunknown(words[i])) $fatal(1, "words.mem: word %0d is not a number", i);

        // The first assertion: 100 ns, before the first rising edge.
        #(rst_at(0));
        base = 0;
        wbase = 0;
        for (int s = 0; s < nseg; s++) begin
            pulse_reset(rst_hold(s));
            seg = s;
            seg_fail0 = failures;
            widx = 0;
            nwords_seg = seg_words[s];
            repeat (sync_edges) @(posedge clk);
            in_seg = 1'b1;
            for (int i = 0; i < seg_bits[s]; i++) begin
                @(negedge clk);
                if (i == 0) seg_edge0 = ncyc;
                bs = bits[base + i];
            end
            @(posedge clk);                  // the segment's last sample is taken
            for (int i = 0; i < latency + 1; i++) begin
                @(negedge clk) bs = i[0];    // filler, after the last sample
                @(posedge clk);              // the last words are read
            end
            // the next reset, between edges: the segment's words must all be in by now
            #(rst_at(s + 1));
            if (widx < nwords_seg) begin
                failures += nwords_seg - widx;
                report($sformatf("segment %0d: %0d of %0d words missing", s, nwords_seg - widx, nwords_seg));
            end
            in_seg = 1'b0;
            $display("SEGMENT %0d failures %0d words %0d", s, failures - seg_fail0, widx);
            base += seg_bits[s];
            wbase += seg_words[s];
        end
        // a last reset, so that its assertion is checked too, and a few edges after it
        pulse_reset(rst_hold(nseg));
        repeat (4) @(posedge clk);
        #1;

        if (reports > MAX_REPORTS) $display("FAIL ... %0d failures not printed", reports - MAX_REPORTS);
        $display("RESULT failures %0d", failures);
        $display("RESULT words_checked %0d", words_checked);
        $display("RESULT words_expected %0d", total_words);
        $display("RESULT reset_unknowns %0d", reset_unknowns);
        $display("RESULT segments %0d", nseg);
        $display("RESULT samples %0d", total_bits);
        $display("RESULT resets %0d", resets);
        $display("DONE");
        $finish(0);
    end
endmodule
