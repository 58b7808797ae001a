`timescale 1ns/1ps

module rocky_column (
    input [63:0] RWL,
    input [63:0] WWL,
    input PCHB,
    input WE,
    input D,
    input WA,
    input STROBE,
    output reg DOUT,
    output real RBL
);

    // integration step and time units (ns)
    localparam real step = 0.01;
    localparam real second = 1e9;
    localparam real tolerance = 0.0005;
    localparam real settled = 1e-12;

    // parameter keys, tables first in curve order
    localparam integer max_points = 64;
    localparam integer key_count = 23;
    localparam integer first_table = 4;
    localparam integer GRID = 0, READ = 1, SELECT1 = 2, LEAK0 = 3, LEAK1 = 4, PRECHARGE = 5, CAPACITANCE = 6, NET = 7;
    localparam integer CORNER = 0, VDD = 1, TEMP = 2, POINTS = 3;
    localparam integer Q_SELECT1 = 11, V_LIFT = 12, V_TRIP = 13, V_BAND_LOW = 14, V_BAND_HIGH = 15;
    localparam integer T_BUFFER_RISE = 16, T_BUFFER_FALL = 17, T_LATCH_RISE = 18, T_LATCH_FALL = 19, T_WRITE = 20, T_SELECT = 21, T_WORDLINE = 22;
    string keys [0:key_count - 1] = '{
        "corner", "vdd", "temp", "points",
        "v_grid", "i_read", "i_select1", "i_leak0", "i_leak1", "i_precharge", "c_rbl",
        "q_select1", "v_lift", "v_trip", "v_band_low", "v_band_high",
        "t_buffer_rise", "t_buffer_fall", "t_latch_rise", "t_latch_fall", "t_write", "t_select", "t_wordline"};

    // parameters, times held in ns
    string corner;
    real vdd, temp;
    integer points;
    real curve [0:7][0:max_points - 1];
    real q_select1, v_lift, v_trip, v_band_low, v_band_high;
    real t_buffer_rise, t_buffer_fall, t_latch_rise, t_latch_fall, t_write, t_select;

    // the row driver's delay from the row select, unused here, for testbenches that schedule from the select
    real t_wordline;
    reg loaded = 0;

    // state
    reg [63:0] bits = {64{1'bx}};
    reg rbx;
    reg rbl_known;
    integer selected_unknown;
    real read_rows, select1_rows, leak0_rows, leak1_rows, leak_unknown_rows;
    event net_changed;

    // mismatch factors of each row's read and leakage currents, and the read buffer's trip offset
    // A testbench that sets the row factors must then trigger rescale, because the summed current
    // is recomputed only on events. The trip offset takes effect at the next crossing, so it is
    // changed only while RBL is far from the trip point.
    real read_scale [0:63];
    real leak_scale [0:63];
    real trip_offset = 0;
    event rescale;

    // parameter file
    string path;
    integer line_number;
    string words [0:max_points];
    integer word_count;

    task split(input string text);
        integer i, start;
        begin
            word_count = 0;
            start = -1;
            for (i = 0; i <= text.len(); i = i + 1) begin
                // carriage return has no escape in SystemVerilog
                if (i == text.len() || text[i] == " " || text[i] == "\t" || text[i] == "\n" || text[i] == 8'd13) begin
                    if (start >= 0) begin
                        if (word_count > max_points)
                            $fatal(1, "%s line %0d: too many values", path, line_number);
                        words[word_count] = text.substr(start, i - 1);
                        word_count = word_count + 1;
                    end
                    start = -1;
                end else if (start < 0) begin
                    start = i;
                end
            end
        end
    endtask

    // $sscanf accepts a number with trailing junk, so every character is checked first
    function real number(input string word);
        integer i, digits;
        real value;
        begin
            digits = 0;
            for (i = 0; i < word.len(); i = i + 1) begin
                if (word[i] >= "0" && word[i] <= "9")
                    digits = digits + 1;
                else if (word[i] != "." && word[i] != "e" && word[i] != "E" && word[i] != "+" && word[i] != "-")
                    digits = -max_points;
            end
            if (digits <= 0 || $sscanf(word, "%g", value) != 1)
                $fatal(1, "%s line %0d: %s is not a number", path, line_number, word);
            number = value;
        end
    endfunction

    // Icarus 13 miscompiles a case statement on a string, so keys are matched with ==
    task load_parameters;
        integer file, key, point;
        reg [key_count - 1:0] seen;
        string text, first;
        real value;
        begin
            if (!$value$plusargs("params=%s", path))
                $fatal(1, "no parameter file, give +params=PATH");
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "cannot open parameter file %s", path);

            seen = 0;
            line_number = 0;
            while ($fgets(text, file)) begin
                line_number = line_number + 1;
                split(text);
                if (word_count == 0)
                    continue;
                first = words[0];
                if (first[0] == "#")
                    continue;

                for (key = 0; key < key_count && keys[key] != first; key = key + 1)
                    ;
                if (key == key_count)
                    $fatal(1, "%s line %0d: unknown key %s", path, line_number, first);
                if (seen[key])
                    $fatal(1, "%s line %0d: %s given twice", path, line_number, first);
                seen[key] = 1;

                if (key >= first_table && key < Q_SELECT1) begin
                    if (!seen[POINTS])
                        $fatal(1, "%s line %0d: %s comes before points", path, line_number, first);
                    if (word_count - 1 != points)
                        $fatal(1, "%s line %0d: %s has %0d values, points is %0d",
                               path, line_number, first, word_count - 1, points);
                    for (point = 0; point < points; point = point + 1)
                        curve[key - first_table][point] = number(words[point + 1]);
                end else begin
                    if (word_count != 2)
                        $fatal(1, "%s line %0d: %s takes one value", path, line_number, first);
                    if (key == CORNER) begin
                        corner = words[1];
                    end else begin
                        value = number(words[1]);
                        case (key)
                            VDD: vdd = value;
                            TEMP: temp = value;
                            POINTS: begin
                                points = $rtoi(value);
                                if (points != value || points < 2 || points > max_points)
                                    $fatal(1, "%s line %0d: points must be an integer from 2 to %0d",
                                           path, line_number, max_points);
                            end
                            Q_SELECT1: q_select1 = value;
                            V_LIFT: v_lift = value;
                            V_TRIP: v_trip = value;
                            V_BAND_LOW: v_band_low = value;
                            V_BAND_HIGH: v_band_high = value;
                            T_BUFFER_RISE: t_buffer_rise = value * second;
                            T_BUFFER_FALL: t_buffer_fall = value * second;
                            T_LATCH_RISE: t_latch_rise = value * second;
                            T_LATCH_FALL: t_latch_fall = value * second;
                            T_WRITE: t_write = value * second;
                            T_SELECT: t_select = value * second;
                            T_WORDLINE: t_wordline = value * second;
                        endcase
                    end
                end
            end
            $fclose(file);

            for (key = 0; key < key_count; key = key + 1)
                if (!seen[key])
                    $fatal(1, "%s: no %s", path, keys[key]);

            // sanity of the tables and levels
            for (point = 1; point < points; point = point + 1)
                if (curve[GRID][point] <= curve[GRID][point - 1])
                    $fatal(1, "%s: v_grid is not ascending", path);
            if (curve[GRID][0] > 0 || curve[GRID][points - 1] <= vdd)
                $fatal(1, "%s: v_grid must span 0 to above vdd", path);
            for (point = 0; point < points; point = point + 1)
                if (curve[CAPACITANCE][point] <= 0)
                    $fatal(1, "%s: c_rbl must be positive", path);
            if (!(v_band_low < v_trip && v_trip < v_band_high))
                $fatal(1, "%s: v_trip must lie inside the band", path);
            if (t_buffer_rise < 0 || t_buffer_fall < 0 || t_latch_rise < 0 || t_latch_fall < 0 || t_select < 0 || t_write <= 0)
                $fatal(1, "%s: negative delay or write pulse", path);
        end
    endtask

    // tables, linear between grid points and clamped at the ends
    // The segment is searched from the last one, because RBL moves by a small part of a grid step at a time.
    integer segment = 0;
    real fraction;

    task locate(input real v);
        begin
            while (segment > 0 && v < curve[GRID][segment])
                segment = segment - 1;
            while (segment < points - 2 && v >= curve[GRID][segment + 1])
                segment = segment + 1;
            fraction = (v - curve[GRID][segment]) / (curve[GRID][segment + 1] - curve[GRID][segment]);
            if (fraction < 0)
                fraction = 0;
            if (fraction > 1)
                fraction = 1;
        end
    endtask

    // a task rather than a function, because a function call costs vvp about twice as much per step
    task interpolate(input integer name, output real value);
        value = curve[name][segment] + fraction * (curve[name][segment + 1] - curve[name][segment]);
    endtask

    // A selected cell's read current follows its RWL edge by t_select, the delay of a current step
    // that carries the same charge as the current under the rising wordline.
    reg [63:0] cell_rwl = 0;
    always @(RWL)
        cell_rwl <= #(t_select) RWL;

    // rows by wordline and bit, each counted with its own factor
    // An unknown selected row counts as a '0' and an unknown idle row with the larger leakage,
    // so RBL takes the lowest level it could have.
    always @(cell_rwl or bits or PCHB or loaded or rescale) begin : count_rows
        integer row, point;
        real leak_unknown;
        read_rows = 0;
        select1_rows = 0;
        leak0_rows = 0;
        leak1_rows = 0;
        leak_unknown_rows = 0;
        selected_unknown = 0;
        for (row = 0; row < 64; row = row + 1) begin
            if (cell_rwl[row] === 1'b1 && bits[row] === 1'b1) begin
                select1_rows = select1_rows + read_scale[row];
            end else if (cell_rwl[row] !== 1'b0) begin
                read_rows = read_rows + read_scale[row];
                if (cell_rwl[row] !== 1'b1 || bits[row] !== 1'b0)
                    selected_unknown = selected_unknown + 1;
            end else if (bits[row] === 1'b0) begin
                leak0_rows = leak0_rows + leak_scale[row];
            end else if (bits[row] === 1'b1) begin
                leak1_rows = leak1_rows + leak_scale[row];
            end else begin
                leak_unknown_rows = leak_unknown_rows + leak_scale[row];
            end
        end

        // Net current into RBL at each grid point. It is linear in the tables, so interpolating it
        // equals summing the interpolated currents.
        if (loaded)
            for (point = 0; point < points; point = point + 1) begin
                leak_unknown = curve[LEAK0][point] > curve[LEAK1][point] ? curve[LEAK0][point] : curve[LEAK1][point];
                curve[NET][point] = (PCHB === 1'b0 ? curve[PRECHARGE][point] : 0.0)
                                    - read_rows * curve[READ][point]
                                    - select1_rows * curve[SELECT1][point]
                                    - leak0_rows * curve[LEAK0][point] - leak1_rows * curve[LEAK1][point]
                                    - leak_unknown_rows * leak_unknown;
            end
        -> net_changed;
    end

    // read buffer
    reg rbx_target, rbx_pending = 0;
    integer rbx_requests = 0, rbx_wake = 0;

    // A newer request replaces a pending one, so a crossing and its return within the delay leave RBX alone.
    task drive_rbx(input value, input real delay);
        begin
            if (delay < 0)
                delay = 0;
            rbx_target = value;
            rbx_pending = 1;
            rbx_requests = rbx_requests + 1;
            rbx_wake <= #(delay) rbx_requests;
        end
    endtask

    // only the newest request is served, matched by its number, because a time compared with a
    // tolerance drops an update whose delay ends on half a picosecond
    always @(rbx_wake)
        if (rbx_pending && rbx_wake == rbx_requests) begin
            rbx = rbx_target;
            rbx_pending = 0;
        end

    // RBL update, with the trip crossing placed inside the last span by linear interpolation
    task move_rbl(input real value, input real span);
        real elapsed, trip;
        begin
            trip = v_trip + trip_offset;
            if (rbl_known && (RBL < trip) != (value < trip)) begin
                elapsed = span * (value - trip) / (value - RBL);
                if (value < trip)
                    drive_rbx(1'b1, t_buffer_rise - elapsed);
                else
                    drive_rbx(1'b0, t_buffer_fall - elapsed);
            end
            RBL = value;
        end
    endtask

    // unknown RBL from an unknown selected row or precharge
    task check_known;
        begin
            if (selected_unknown > 0 || (PCHB !== 1'b0 && PCHB !== 1'b1)) begin
                if (rbl_known) begin
                    rbl_known = 0;
                    rbx_pending = 0;
                    rbx = 1'bx;
                end
            end else if (!rbl_known && PCHB === 1'b0) begin
                rbl_known = 1;
                rbx = RBL < v_trip + trip_offset;
            end
        end
    endtask

    // RBL integration
    // Once a step moves RBL by less than a picovolt, stepping pauses until the net current changes.
    // Writes and idle precharge then cost almost nothing, and RBL is off by under a picovolt per
    // step of the pause.
    initial begin : integrate
        integer row;
        real current, capacitance, next;
        load_parameters;
        for (row = 0; row < 64; row = row + 1) begin
            read_scale[row] = 1.0;
            leak_scale[row] = 1.0;
        end
        RBL = vdd;
        rbl_known = 1;
        rbx = 1'b0;
        DOUT = 1'bx;
        loaded = 1;
        forever begin
            #(step);
            if (!rbl_known || selected_unknown > 0 || PCHB === 1'bx || PCHB === 1'bz)
                check_known;
            locate(RBL);
            interpolate(NET, current);
            interpolate(CAPACITANCE, capacitance);
            next = RBL + current * (step / second) / capacitance;
            if (next - RBL < settled && RBL - next < settled && rbl_known)
                @(net_changed);
            else
                move_rbl(next, step);
        end
    end

    // precharge release lift
    reg pchb_previous = 1'bx;
    always @(PCHB) begin
        if (loaded && pchb_previous !== 1'b1 && PCHB === 1'b1)
            move_rbl(RBL + v_lift, 0);
        pchb_previous = PCHB;
    end

    // charge share of a '1' row at its RWL rise
    reg [63:0] rwl_previous = {64{1'bx}};
    always @(RWL) begin : select_rows
        integer row;
        real capacitance;
        for (row = 0; row < 64; row = row + 1)
            if (loaded && rwl_previous[row] === 1'b0 && RWL[row] === 1'b1 && bits[row] === 1'b1) begin
                locate(RBL);
                interpolate(CAPACITANCE, capacitance);
                move_rbl(RBL - q_select1 / capacitance, 0);
            end
        rwl_previous = RWL;
    end

    // write port
    // The pulse is counted from the later of the WWL rise and the last change of D, because the cell
    // starts over on the new data. An unknown WWL, or WWL high while WE is low, leaves the row unknown.
    // The write assist belongs to the low-voltage mode, which the parameters do not cover yet, so a
    // write with WA not low leaves the row unknown too.
    reg [63:0] wwl_previous = 0;
    reg [63:0] write_spoiled = 0;
    real wwl_start [0:63];
    reg d_previous = 1'bx;
    real d_change = 0;

    always @(WWL or WE or D or WA) begin : write_rows
        integer row;
        real start;
        if (D !== d_previous) begin
            d_change = $realtime;
            d_previous = D;
        end
        for (row = 0; row < 64; row = row + 1) begin
            if (WWL[row] === 1'b1 && wwl_previous[row] !== 1'b1)
                wwl_start[row] = $realtime;
            if (WWL[row] !== 1'b0 && (WWL[row] !== 1'b1 || WE !== 1'b1 || WA !== 1'b0)) begin
                bits[row] = 1'bx;
                write_spoiled[row] = 1;
            end
            if (WWL[row] === 1'b0 && wwl_previous[row] !== 1'b0) begin
                start = wwl_start[row] > d_change ? wwl_start[row] : d_change;
                if (wwl_previous[row] === 1'b1 && !write_spoiled[row] && $realtime - start >= t_write - tolerance)
                    bits[row] = D;
                else
                    bits[row] = 1'bx;
                write_spoiled[row] = 0;
            end
        end
        wwl_previous = WWL;
    end

    // latch, with the same replacing request as the buffer
    reg dout_target, dout_pending = 0;
    integer dout_requests = 0, dout_wake = 0;
    reg strobe_previous = 1'bx;

    task drive_dout(input value);
        real delay;
        begin
            if (value === 1'b1)
                delay = t_latch_rise;
            else if (value === 1'b0)
                delay = t_latch_fall;
            else
                delay = t_latch_rise < t_latch_fall ? t_latch_rise : t_latch_fall;
            dout_target = value;
            dout_pending = 1;
            dout_requests = dout_requests + 1;
            dout_wake <= #(delay) dout_requests;
        end
    endtask

    always @(dout_wake)
        if (dout_pending && dout_wake == dout_requests) begin
            DOUT = dout_target;
            dout_pending = 0;
        end

    always @(rbx)
        if (STROBE === 1'b1)
            drive_dout(~rbx);

    // A DOUT change still pending at the latch instant means RBX changed less than t_latch before it.
    always @(STROBE) begin
        if (STROBE === 1'b1 && strobe_previous !== 1'b1) begin
            drive_dout(~rbx);
        end else if (STROBE === 1'b0 && strobe_previous === 1'b1) begin
            if (dout_pending || !rbl_known || selected_unknown > 0 || (RBL >= v_band_low + trip_offset && RBL <= v_band_high + trip_offset))
                DOUT = 1'bx;
            dout_pending = 0;
        end else if (STROBE !== 1'b0 && STROBE !== 1'b1) begin
            DOUT = 1'bx;
            dout_pending = 0;
        end
        strobe_previous = STROBE;
    end

endmodule
