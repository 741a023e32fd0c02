// SUCIL register port tasks, on the logic's reference clock: one write (address, data held one
// clk_ref period, from a falling edge to the next) and one read (address set on a falling edge,
// data read 1 time unit later). Included by its path from the project root, where every build
// runs. Included inside a module that declares clk_ref, reg_we,
// reg_addr, reg_wdata and reg_rdata: the model (model/sucil_model.sv) and the logic's bench
// (tb/logic_tb.sv) drive the register block alike.
task automatic reg_write(input logic [3:0] a, input logic [15:0] d);
  @(negedge clk_ref);
  reg_we = 1'b1; reg_addr = a; reg_wdata = d;
  @(negedge clk_ref);
  reg_we = 1'b0;
endtask

task automatic reg_read(input logic [3:0] a, output logic [15:0] d);
  @(negedge clk_ref);
  reg_addr = a;
  #1;
  d = reg_rdata;
endtask
