`timescale 1ns/1ps

// reads of the column model on the read schedule of column_rw, from a plan of schedules, factors and reads
module model_reads;

    reg [63:0] rwl = 0;
    reg [63:0] wwl = 0;
    reg pchb = 0, we = 0, d = 0, strobe = 0;
    wire dout;
    wire real rbl;

    rocky_column dut (
        .RWL(rwl), .WWL(wwl), .PCHB(pchb), .WE(we), .D(d), .WA(1'b0), .STROBE(strobe),
        .DOUT(dout), .RBL(rbl)
    );

    // schedule (ns)
    real release_time = -1, strobe_delay = -1, strobe_width = -1, precharge_time = -1;

    // edges and levels of the read under way
    real select_at, rwl_at, open_at, latch_at, dout_at, rbx_at, latch_level;
    reg reading = 0, dout_before;

    always @(dout)
        if (strobe === 1'b1 && reading)
            dout_at = $realtime;

    always @(posedge dut.rbx)
        if (reading && pchb === 1'b1 && rbx_at < 0)
            rbx_at = $realtime;

    task read_row(input integer row, input [63:0] pattern, input expected, input integer index);
        reg got;
        begin
            dut.bits = pattern;
            #(precharge_time);
            pchb = 1;
            #(release_time);
            select_at = $realtime;
            dout_at = -1;
            rbx_at = -1;
            reading = 1;

            // the row driver's delay runs from each row select edge, the rest of the read from the rising one
            fork
                begin
                    #(dut.t_wordline);
                    rwl_at = $realtime;
                    rwl[row] = 1;
                end
                begin
                    #(strobe_delay);
                    open_at = $realtime;
                    dout_before = dout;
                    strobe = 1;
                    #(strobe_width);
                    latch_at = $realtime;
                    latch_level = rbl;
                    strobe = 0;
                    #1;
                    fork
                        #(dut.t_wordline) rwl[row] = 0;
                        #1 pchb = 0;
                    join
                end
            join
            got = dout;
            reading = 0;
            $display("read %0d %0d %0d %b %b %.4f %.4f %.4f %.4f %.4f %.6f %.6f",
                     index, row, expected, got, dout_before, rwl_at, open_at, latch_at, dout_at, rbx_at,
                     latch_level, dut.v_trip + dut.trip_offset);
        end
    endtask

    integer plan, count, row, expected, reads = 0, index;
    reg [63:0] pattern;
    reg [8*16-1:0] word;
    reg [8*512-1:0] path;
    real value;

    initial begin
        if (!$value$plusargs("plan=%s", path))
            $fatal(1, "no plan, give +plan=PATH");
        plan = $fopen(path, "r");
        if (plan == 0)
            $fatal(1, "cannot open the plan %0s", path);

        // parameters are read at time 0
        #0.001;

        while (!$feof(plan)) begin
            count = $fscanf(plan, " %s", word);
            if (count != 1)
                break;
            if (word == "schedule") begin
                count = $fscanf(plan, " %g %g %g %g", release_time, strobe_delay, strobe_width, precharge_time);
                if (count != 4)
                    $fatal(1, "read %0d: a schedule takes four times", reads);
                if (release_time < 0 || strobe_delay <= 0 || strobe_width <= 0 || precharge_time <= 0)
                    $fatal(1, "read %0d: negative or zero time in the schedule", reads);
            end else if (word == "factors") begin
                count = $fscanf(plan, " %g", value);
                if (count != 1)
                    $fatal(1, "read %0d: no trip offset", reads);
                dut.trip_offset = value;
                for (index = 0; index < 64; index = index + 1) begin
                    count = $fscanf(plan, " %g", value);
                    if (count != 1 || value < 0)
                        $fatal(1, "read %0d: read factor %0d missing or negative", reads, index);
                    dut.read_scale[index] = value;
                end
                for (index = 0; index < 64; index = index + 1) begin
                    count = $fscanf(plan, " %g", value);
                    if (count != 1 || value < 0)
                        $fatal(1, "read %0d: leakage factor %0d missing or negative", reads, index);
                    dut.leak_scale[index] = value;
                end
                -> dut.rescale;
            end else if (word == "read") begin
                count = $fscanf(plan, " %d %b %d", row, pattern, expected);
                if (count != 3 || row < 0 || row > 63 || expected < 0 || expected > 1)
                    $fatal(1, "read %0d: a read takes a row, 64 bits and the expected bit", reads);
                if (pattern[row] !== expected[0])
                    $fatal(1, "read %0d: row %0d does not hold the expected bit", reads, row);
                if (strobe_delay < 0)
                    $fatal(1, "read %0d: no schedule before it", reads);
                read_row(row, pattern, expected[0], reads);
                reads = reads + 1;
            end else begin
                $fatal(1, "read %0d: unknown plan entry %0s", reads, word);
            end
        end
        $fclose(plan);
        $display("done %0d", reads);
        $finish;
    end

endmodule
