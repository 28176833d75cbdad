`timescale 1ns/1ps

module crail_channel_model_tb;

  logic rst = 1'b1;
  logic [3:0] b = 4'b0000;
  logic testen = 1'b0;
  logic en = 1'b1;
  logic driven;
  real vtest = 0.0;
  real iin = 0.0;
  real col;
  real ctia;
  real vin;

  real amps;
  real release_ns;
  real stop_ns;
  integer every_ns;
  integer range_bit;
  integer record;
  string path;

  crail_channel_model channel (.*);

  initial begin
    if (!$value$plusargs("amps=%g", amps)) $fatal(1, "+amps is missing");
    if (!$value$plusargs("range=%d", range_bit)) $fatal(1, "+range is missing");
    if (!$value$plusargs("stop_ns=%g", stop_ns)) $fatal(1, "+stop_ns is missing");
    if (!$value$plusargs("record=%s", path)) $fatal(1, "+record is missing");
    if (!$value$plusargs("release_ns=%g", release_ns)) release_ns = 1005.0;
    if (!$value$plusargs("every_ns=%d", every_ns)) every_ns = 1;
    record = $fopen(path, "w");
    if (record == 0) $fatal(1, "cannot write %s", path);

    b[range_bit] = 1'b1;
    iin = amps;
    $fdisplay(record, "time v(col) v(in) v(rst)");
    fork
      begin
        #(release_ns) rst = 1'b0;
      end
      forever begin
        $fdisplay(record, "%.12e %.9f %.9f %.3f", $realtime * 1.0e-9, col, vin, rst ? 3.3 : 0.0);
        #(every_ns);
      end
      begin
        #(stop_ns) $fclose(record);
        $finish;
      end
    join
  end

endmodule
