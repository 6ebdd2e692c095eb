// tb_bus.svh: the register port's write and read, as the benches of tests/rtl/ drive it.
// Included inside a bench's module that declares clk, reg_we, reg_addr [3:0], reg_wdata and
// reg_rdata, after `import emilc_pkg::*`. An address here is a paged one, {page, reg_addr} of
// 6 bits: a 4-bit address (a page-0 name such as AddrFlags) is page 0; the settings and the
// read-back are {PageSettings, AddrLockK}, {PageReadback, AddrMcntLo}, and so on.
//   wr(a, d)   sets a's page (set_page), then reg_we for one clk cycle, from a falling edge, with
//              reg_addr = a[3:0] and data d
//   rd(a, d)   sets a's page, then reg_addr = a[3:0] from a falling edge; d is reg_rdata 1 ns
//              after the next rising edge (the register block's read data is registered)
//   set_page(p)  as software does it: reads CTRL and, when its page field CTRL[7:6] is not p,
//              writes CTRL back with bit 0 (start) clear, its mode bits as read and page p
// CTRL (address 0) is on every page: wr and rd of address 0 never change the page first.
  task automatic wr_port(input logic [3:0] a, input logic [7:0] d);
    @(negedge clk); reg_we = 1'b1; reg_addr = a; reg_wdata = d;
    @(negedge clk); reg_we = 1'b0;
  endtask

  task automatic rd_port(input logic [3:0] a, output logic [7:0] d);
    @(negedge clk); reg_addr = a;
    @(posedge clk); #1;
    d = reg_rdata;
  endtask

  task automatic set_page(input logic [1:0] p);
    logic [7:0] c;
    rd_port(4'h0, c);
    if (c[7:6] !== p) wr_port(4'h0, {p, c[5:1], 1'b0});
  endtask

  task automatic wr(input logic [5:0] a, input logic [7:0] d);
    if (a[3:0] != 4'h0) set_page(a[5:4]);
    wr_port(a[3:0], d);
  endtask

  task automatic rd(input logic [5:0] a, output logic [7:0] d);
    if (a[3:0] != 4'h0) set_page(a[5:4]);
    rd_port(a[3:0], d);
  endtask
