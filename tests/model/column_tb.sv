`timescale 1ns/1ps

module column_tb;

    reg [63:0] rwl = 0;
    reg [63:0] wwl = 0;
    reg pchb = 0, we = 0, d = 0, wa = 0, strobe = 0;
    wire dout;
    wire real rbl;

    rocky_column dut (
        .RWL(rwl), .WWL(wwl), .PCHB(pchb), .WE(we), .D(d), .WA(wa), .STROBE(strobe),
        .DOUT(dout), .RBL(rbl)
    );

    // schedule at 0.8 V (ns)
    localparam real release_time = 2;
    localparam real wordline_delay = 1.4;
    localparam real strobe_delay = 25;
    localparam real strobe_width = 5;
    localparam real select_time = 31;
    localparam real precharge_time = 20;
    localparam real write_setup = 1;
    localparam real write_pulse = 25;
    localparam real write_hold = 3;
    localparam real write_gap = 30;

    string pattern_names [0:3] = '{"checkerboard", "all-0", "all-1", "worst-case leakage"};

    integer checks = 0, failures = 0;

    task check(input ok, input string what);
        begin
            checks = checks + 1;
            if (!ok) begin
                failures = failures + 1;
                $display("FAIL %s", what);
            end
        end
    endtask

    // rows 0 and 63 hold the complement of every other cell in the worst-case leakage pattern
    function pattern_value(input integer pattern, input integer row);
        case (pattern)
            0: pattern_value = row % 2;
            1: pattern_value = 1'b0;
            2: pattern_value = 1'b1;
            default: pattern_value = row == 0 || row == 63;
        endcase
    endfunction

    // RBL trip crossings and RBX edges
    real previous_rbl = 0, previous_time = 0;
    real crossing_time = -1, rise_crossing_time = -1, rbx_time = -1, rbx_fall_time = -1;

    always @(rbl) begin : trip_crossings
        real trip;
        trip = dut.v_trip + dut.trip_offset;
        if (previous_rbl >= trip && rbl < trip)
            crossing_time = previous_time + ($realtime - previous_time) * (previous_rbl - trip) / (previous_rbl - rbl);
        if (previous_rbl < trip && rbl >= trip)
            rise_crossing_time = previous_time + ($realtime - previous_time) * (trip - previous_rbl) / (rbl - previous_rbl);
        previous_rbl = rbl;
        previous_time = $realtime;
    end

    always @(posedge dut.rbx)
        rbx_time = $realtime;

    always @(negedge dut.rbx)
        rbx_fall_time = $realtime;

    // write and read operations, each one 54 ns
    task write_row(input integer row, input value, input real pulse);
        begin
            d = value;
            we = 1;
            #(write_setup) wwl[row] = 1;
            #(pulse) wwl[row] = 0;
            #(write_hold) we = 0;
            #(write_pulse + write_gap - release_time - pulse - write_hold);
        end
    endtask

    // strobe edges are given from the row select
    real release_level, select_at, select_level, latch_level;

    task read_row(input integer row, input real strobe_rise, input real strobe_fall, output value);
        begin
            release_level = rbl;
            pchb = 1;
            #(release_time + wordline_delay);
            select_at = $realtime;
            select_level = rbl;
            rwl[row] = 1;
            #(strobe_rise - wordline_delay) strobe = 1;
            #(strobe_fall - strobe_rise);
            latch_level = rbl;
            strobe = 0;
            #(select_time - strobe_fall) rwl[row] = 0;
            #1 pchb = 0;
            #(precharge_time);
            value = dout;
            check(rbl > dut.vdd - 0.001 && rbl < dut.vdd + 0.001,
                  $sformatf("precharge of row %0d at %.1f ns leaves RBL at %.4f V", row, $realtime, rbl));
        end
    endtask

    real lowest_one = 1e9, slowest_zero = 0;

    task read_and_compare(input integer pattern, input integer row, input expected);
        reg value;
        begin
            read_row(row, strobe_delay, strobe_delay + strobe_width, value);
            check(value === expected, $sformatf("%s row %0d read %b, expected %b, RBL %.4f V at the latch",
                                                pattern_names[pattern], row, value, expected, latch_level));
            if (expected === 1'b1 && latch_level < lowest_one)
                lowest_one = latch_level;
            if (expected === 1'b0 && crossing_time - select_at > slowest_zero)
                slowest_zero = crossing_time - select_at;
        end
    endtask

    // independent discharge time, integrated in voltage rather than time
    function real table_at(input integer name, input real v);
        integer k;
        begin
            table_at = dut.curve[name][dut.points - 1];
            if (v <= dut.curve[dut.GRID][0])
                table_at = dut.curve[name][0];
            else
                for (k = 1; k < dut.points; k = k + 1)
                    if (v < dut.curve[dut.GRID][k] && v >= dut.curve[dut.GRID][k - 1])
                        table_at = dut.curve[name][k - 1]
                                   + (v - dut.curve[dut.GRID][k - 1]) / (dut.curve[dut.GRID][k] - dut.curve[dut.GRID][k - 1])
                                     * (dut.curve[name][k] - dut.curve[name][k - 1]);
        end
    endfunction

    function real discharge_time(input real start, input real finish);
        integer k;
        real dv, v, sum;
        begin
            sum = 0;
            dv = (start - finish) / 2000;
            for (k = 0; k < 2000; k = k + 1) begin
                v = finish + (k + 0.5) * dv;
                sum = sum + table_at(dut.CAPACITANCE, v) / (table_at(dut.READ, v) + 63 * table_at(dut.LEAK0, v)) * dv;
            end
            discharge_time = sum * 1e9;
        end
    endfunction

    // leakage of the idle rows at one RBL level, each row with its own factor
    function real idle_leakage(input integer selected, input real v);
        integer k;
        begin
            idle_leakage = 0;
            for (k = 0; k < 64; k = k + 1)
                if (k != selected)
                    idle_leakage = idle_leakage + dut.leak_scale[k] * table_at(dut.bits[k] ? dut.LEAK1 : dut.LEAK0, v);
        end
    endfunction

    integer pattern, end_index, row;
    reg [63:0] expected_bits;
    reg value;
    real expected_time, expected_level, capacitance, crossing_delay, rbx_delay;
    real nominal_delay, scaled_delay, leak_drop;

    initial begin
        // parameters are read at time 0
        #0.001;

        // functional reads on the end rows of four backgrounds
        for (pattern = 0; pattern < 4; pattern = pattern + 1) begin
            for (row = 0; row < 64; row = row + 1) begin
                expected_bits[row] = pattern_value(pattern, row);
                write_row(row, expected_bits[row], write_pulse);
            end
            check(dut.bits === expected_bits, $sformatf("%s background stored %h, expected %h",
                                                        pattern_names[pattern], dut.bits, expected_bits));

            for (end_index = 0; end_index < 2; end_index = end_index + 1) begin
                row = end_index * 63;
                value = pattern_value(pattern, row);
                read_and_compare(pattern, row, value);

                // discharge against the tables, from the first all-0 read
                if (pattern == 1 && row == 0) begin
                    expected_time = dut.t_select + discharge_time(select_level, dut.v_trip);
                    check(crossing_time - select_at > 0.98 * expected_time && crossing_time - select_at < 1.02 * expected_time,
                          $sformatf("'0' crosses v_trip %.3f ns after RWL, the tables give %.3f ns",
                                    crossing_time - select_at, expected_time));
                end

                // lift, charge share and leakage of a '1' against the tables
                if (pattern == 2 && row == 0) begin
                    capacitance = table_at(dut.CAPACITANCE, dut.vdd);
                    expected_level = release_level + dut.v_lift - dut.q_select1 / capacitance
                                     - (64 * table_at(dut.LEAK1, dut.vdd) * (release_time + wordline_delay)
                                        + (63 * table_at(dut.LEAK1, dut.vdd) + table_at(dut.SELECT1, dut.vdd))
                                          * (strobe_delay + strobe_width - wordline_delay)) * 1e-9 / capacitance;
                    check(latch_level > expected_level - 1e-4 && latch_level < expected_level + 1e-4,
                          $sformatf("'1' latched at %.5f V, the tables give %.5f V", latch_level, expected_level));
                end

                write_row(row, !value, write_pulse);
                read_and_compare(pattern, row, !value);
                write_row(row, value, write_pulse);
                read_and_compare(pattern, row, value);
            end
        end

        capacitance = table_at(dut.CAPACITANCE, dut.vdd);
        check(lowest_one > dut.v_trip + (dut.vdd - dut.v_trip) / 2
              && lowest_one <= dut.vdd + dut.v_lift + (dut.q_select1 < 0 ? -dut.q_select1 / capacitance : 0),
              $sformatf("'1' reads latch RBL as low as %.4f V against v_trip %.3f V", lowest_one, dut.v_trip));

        // write pulse 20 % short of t_write
        write_row(10, 1'b1, 0.8 * dut.t_write);
        check(dut.bits[10] === 1'bx, $sformatf("short write pulse stored %b, expected x", dut.bits[10]));
        read_row(10, strobe_delay, strobe_delay + strobe_width, value);
        check(value === 1'bx, $sformatf("read after a short write gave %b, expected x", value));
        write_row(10, 1'b1, write_pulse);
        read_row(10, strobe_delay, strobe_delay + strobe_width, value);
        check(value === 1'b1, $sformatf("rewrite after a short write read %b, expected 1", value));

        // write wordline with the write driver off
        #(write_setup) wwl[20] = 1;
        #(write_pulse) wwl[20] = 0;
        #(write_hold);
        check(dut.bits[20] === 1'bx, $sformatf("WWL with WE low stored %b, expected x", dut.bits[20]));
        #(write_gap - release_time);
        write_row(20, 1'b0, write_pulse);

        // write assist asserted, outside the parameters' range
        wa = 1;
        write_row(30, 1'b1, write_pulse);
        wa = 0;
        check(dut.bits[30] === 1'bx, $sformatf("write with WA high stored %b, expected x", dut.bits[30]));
        write_row(30, 1'b1, write_pulse);
        check(dut.bits[30] === 1'b1, $sformatf("rewrite with WA low stored %b, expected 1", dut.bits[30]));

        // strobe closing inside the band, then too soon after RBX
        write_row(0, 1'b0, write_pulse);
        read_row(0, strobe_delay, strobe_delay + strobe_width, value);
        check(value === 1'b0, $sformatf("row 0 read %b before the timing cases, expected 0", value));
        crossing_delay = crossing_time - select_at;
        rbx_delay = rbx_time - select_at;
        check(rbx_time - crossing_time > dut.t_buffer_rise - 0.015 && rbx_time - crossing_time < dut.t_buffer_rise + 0.015,
              $sformatf("RBX rose %.3f ns after RBL fell through v_trip, expected %.3f ns",
                        rbx_time - crossing_time, dut.t_buffer_rise));
        check(rbx_fall_time - rise_crossing_time > dut.t_buffer_fall - 0.015
              && rbx_fall_time - rise_crossing_time < dut.t_buffer_fall + 0.015,
              $sformatf("RBX fell %.3f ns after RBL rose through v_trip, expected %.3f ns",
                        rbx_fall_time - rise_crossing_time, dut.t_buffer_fall));

        read_row(0, wordline_delay, wordline_delay + crossing_delay, value);
        check(value === 1'bx, $sformatf("strobe closing at RBL %.4f V gave %b, expected x", latch_level, value));
        read_row(0, wordline_delay, wordline_delay + rbx_delay + dut.t_latch_fall - 0.1, value);
        check(value === 1'bx, $sformatf("strobe closing %.2f ns after RBX gave %b, expected x",
                                        dut.t_latch_fall - 0.1, value));
        read_row(0, wordline_delay, wordline_delay + rbx_delay + dut.t_latch_fall + 0.1, value);
        check(value === 1'b0, $sformatf("strobe closing %.2f ns after RBX gave %b, expected 0",
                                        dut.t_latch_fall + 0.1, value));

        // mismatch factors: half the read current of row 0, a lower trip point, then more leakage
        write_row(0, 1'b0, write_pulse);
        read_row(0, strobe_delay, strobe_delay + strobe_width, value);
        nominal_delay = crossing_time - select_at - dut.t_select;
        dut.read_scale[0] = 0.5;
        -> dut.rescale;
        read_row(0, strobe_delay, strobe_delay + strobe_width, value);
        scaled_delay = crossing_time - select_at - dut.t_select;
        check(value === 1'b0 && scaled_delay > 1.96 * nominal_delay && scaled_delay < 2.04 * nominal_delay,
              $sformatf("read_scale 0.5 gave a '0' discharge of %.3f ns against %.3f ns, read %b",
                        scaled_delay, nominal_delay, value));
        dut.read_scale[0] = 1.0;
        -> dut.rescale;

        dut.trip_offset = -0.1;
        read_row(0, strobe_delay, strobe_delay + strobe_width, value);
        expected_time = dut.t_select + discharge_time(select_level, dut.v_trip - 0.1);
        check(value === 1'b0 && crossing_time - select_at > 0.98 * expected_time && crossing_time - select_at < 1.02 * expected_time
              && rbx_time - crossing_time > dut.t_buffer_rise - 0.015 && rbx_time - crossing_time < dut.t_buffer_rise + 0.015,
              $sformatf("trip_offset -0.1 V crossed %.3f ns after RWL and RBX rose %.3f ns later, the tables give %.3f ns",
                        crossing_time - select_at, rbx_time - crossing_time, expected_time));
        dut.trip_offset = 0;

        // rows 1 to 31 hold 1 and rows 32 to 63 hold 0, so that both leakage tables count
        for (row = 0; row < 64; row = row + 1) begin
            write_row(row, row < 32, write_pulse);
            dut.leak_scale[row] = 1000;
        end
        -> dut.rescale;
        read_row(0, strobe_delay, strobe_delay + strobe_width, value);
        capacitance = table_at(dut.CAPACITANCE, dut.vdd);
        leak_drop = (idle_leakage(-1, dut.vdd) * (release_time + wordline_delay)
                     + idle_leakage(0, dut.vdd) * (strobe_delay + strobe_width - wordline_delay)) * 1e-9 / capacitance;
        expected_level = release_level + dut.v_lift - dut.q_select1 / capacitance
                         - table_at(dut.SELECT1, dut.vdd) * (strobe_delay + strobe_width - wordline_delay) * 1e-9 / capacitance
                         - leak_drop;
        check(value === 1'b1 && latch_level > expected_level - 0.03 * leak_drop && latch_level < expected_level + 0.03 * leak_drop,
              $sformatf("leak_scale 1000 latched a '1' at %.5f V, the tables give %.5f V", latch_level, expected_level));
        for (row = 0; row < 64; row = row + 1)
            dut.leak_scale[row] = 1.0;
        -> dut.rescale;

        $display("column_tb: %0d checks, %0d failures, '1' latched at %.4f V or above, '0' crosses v_trip %.3f ns after RWL",
                 checks, failures, lowest_one, slowest_zero);
        if (failures > 0)
            $fatal(1, "%0d failures", failures);
        $finish;
    end

endmodule
