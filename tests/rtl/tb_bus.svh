// tb_bus.svh: the register port's write and read, as the benches of tests/rtl/ drive it.
// Included inside a bench's module that declares clk, reg_we, reg_addr, reg_wdata and reg_rdata.
//   wr(a, d)   reg_we for one clk cycle, from a falling edge, with address a and data d
//   rd(a, d)   address a from a falling edge; d is reg_rdata 1 ns after the next rising edge
//              (the register block's read data is registered)
  task automatic wr(input logic [4:0] a, input logic [7:0] d);
    @(negedge clk); reg_we = 1'b1; reg_addr = a; reg_wdata = d;
    @(negedge clk); reg_we = 1'b0;
  endtask

  task automatic rd(input logic [4:0] a, output logic [7:0] d);
    @(negedge clk); reg_addr = a;
    @(posedge clk); #1;
    d = reg_rdata;
  endtask
