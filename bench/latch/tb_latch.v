// Icarus bench of the rg_latcht_1 model: the stimulus the ngspice bit bench applies (events.txt, written by
// bench/latch/bits.py: one line per event "<time ps> <kind> <value>", kind d = data, c = clock, s = sample),
// the model's Q written at each sample time ("<time ps> <bit>" to samples.txt).
`timescale 1ps / 1ps
module tb_latch;
  reg D = 1'b0, CK = 1'b1;
  wire Q, QN;
  rg_latcht_1 dut (.D(D), .DN(~D), .CK(CK), .CKN(~CK), .Q(Q), .QN(QN));
  integer fin, fout, r;
  reg [63:0] t;
  reg [7:0] kind;
  integer v;
  initial begin
    fin = $fopen("events.txt", "r");
    fout = $fopen("samples.txt", "w");
    if (fin == 0) begin $display("tb_latch: no events.txt"); $finish; end
    while (!$feof(fin)) begin
      r = $fscanf(fin, "%d %c %d\n", t, kind, v);
      if (r == 3) begin
        if (t > $time) #(t - $time);
        case (kind)
          "d": D = v;
          "c": CK = v;
          "s": begin #0; $fwrite(fout, "%0d %b\n", t, (Q === 1'b1 && QN === 1'b0) ? 1'b1 : (Q === 1'b0 && QN === 1'b1) ? 1'b0 : 1'bx); end
        endcase
      end
    end
    $fclose(fout);
    $finish;
  end
endmodule
