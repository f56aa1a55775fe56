// Icarus testbench for array32 on the Verilog models (kit sky130_fd_sc_hd + cells/*/<cell>.v).
// Writes every address with 0 and with 1 and reads all 32 addresses back after every write
// (walking one and walking zero), then two full patterns. Prints READS/ERRORS and ARRAY32 PASS|FAIL.
`timescale 1ns/1ps
module tb_array32;
  reg clk = 0, we = 0, din = 0;
  reg [4:0] addr = 0;
  wire dout;
  reg [31:0] exp_mem;
  integer errors = 0, reads = 0, a, b, i;

  array32 dut (.clk(clk), .we(we), .din(din), .addr(addr), .dout(dout));

  task write(input [4:0] ad, input d);
    begin
      addr = ad; din = d; we = 1; #5 clk = 1; #5 clk = 0; we = 0; #5;
      exp_mem[ad] = d;
    end
  endtask

  task readall;
    begin
      for (b = 0; b < 32; b = b + 1) begin
        addr = b; #10;
        reads = reads + 1;
        if (dout !== exp_mem[b]) begin
          errors = errors + 1;
          if (errors <= 20) $display("MISMATCH t=%0t addr=%0d dout=%b expected=%b", $time, b, dout, exp_mem[b]);
        end
      end
    end
  endtask

  initial begin
    exp_mem = 32'bx;
    #10;
    for (a = 0; a < 32; a = a + 1) write(a, 0);
    readall;
    for (a = 0; a < 32; a = a + 1) begin       // walking one
      write(a, 1); readall; write(a, 0);
    end
    for (a = 0; a < 32; a = a + 1) write(a, 1);
    readall;
    for (a = 0; a < 32; a = a + 1) begin       // walking zero
      write(a, 0); readall; write(a, 1);
    end
    for (i = 0; i < 2; i = i + 1) begin        // checkerboard and its complement
      for (a = 0; a < 32; a = a + 1) write(a, a[0] ^ a[2] ^ i[0]);
      readall;
    end
    $display("READS %0d ERRORS %0d", reads, errors);
    $display("ARRAY32 %s", (errors == 0 && reads == 32 * 68) ? "PASS" : "FAIL");
    $finish;
  end
endmodule
