`timescale 1ns / 1ps

// replays a stimulus of timed edges on the column model and writes RBL and DOUT to a trace
module replay;

  reg [63:0] rwl = 64'b0;
  reg [63:0] wwl = 64'b0;
  reg pchb = 1'b0;
  reg we = 1'b0;
  reg d = 1'b0;
  reg strobe = 1'b0;
  wire dout;
  wire real rbl;

  rocky_column dut (.RWL(rwl), .WWL(wwl), .PCHB(pchb), .WE(we), .D(d), .WA(1'b0), .STROBE(strobe), .DOUT(dout), .RBL(rbl));

  integer stimulus;
  integer trace;
  reg [8*256-1:0] path;
  reg [8*16-1:0] signal;
  reg [63:0] pattern;
  real at;
  integer value;
  integer count;

  initial begin
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus");
    stimulus = $fopen(path, "r");
    if (stimulus == 0) $fatal(1, "cannot open the stimulus %0s", path);
    if (!$value$plusargs("trace=%s", path)) $fatal(1, "no +trace");
    trace = $fopen(path, "w");
    if (trace == 0) $fatal(1, "cannot open the trace %0s", path);

    count = $fscanf(stimulus, "%s %b\n", signal, pattern);
    if (count != 2 || signal != "bits") $fatal(1, "the stimulus must start with the stored bits");
    dut.bits = pattern;

    while (!$feof(stimulus)) begin
      count = $fscanf(stimulus, "%g %s %d\n", at, signal, value);
      if (count != 3) $fatal(1, "unreadable stimulus line");
      if (at * 1e9 < $realtime) $fatal(1, "stimulus out of order at %g s", at);
      #(at * 1e9 - $realtime);
      if (signal == "pchb") pchb = value;
      else if (signal == "strobe") strobe = value;
      else if (signal == "rwl0") rwl[0] = value;
      else if (signal == "rwl63") rwl[63] = value;
      else if (signal != "stop") $fatal(1, "unknown stimulus signal %0s", signal);
    end
    $fclose(trace);
    $finish;
  end

  always #0.02 $fwrite(trace, "rbl %.6e %.6f\n", $realtime * 1e-9, rbl);
  always @(dout) $fwrite(trace, "dout %.6e %b\n", $realtime * 1e-9, dout);

endmodule
