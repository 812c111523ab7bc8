`timescale 1us / 1ps

// Co-simulated part of the retention testbench: the 1.024 kHz tick, the controller's RTL, and a host that
// writes the array at full supply, requests retention, wakes the array and reads it back.
// d_cosim maps ports in declaration order, vectors MSB first.
// Every output changes on a tick edge, which the deck also makes an analog breakpoint: an output between
// breakpoints is found only after the analog step has passed it, and the co-simulator cannot step back.
module retention_host (
    input  logic        rst_n,
    input  logic [4:0]  settle,
    input  logic [2:0]  margin,
    input  logic [3:0]  dwell,
    input  logic [7:0]  flip,
    input  logic        dout,
    output logic        clk,
    output logic [4:0]  code,
    output logic        crst,
    output logic        sclk,
    output logic        sleep,
    output logic        active,
    output logic        pre_n,
    output logic        we,
    output logic        sae,
    output logic [15:0] wl,
    output logic [15:0] csel,
    output logic [15:0] din,
    output logic        ret,
    output logic        ready,
    output logic        suspect,
    output logic        done,
    output logic [1:0]  settled,
    output logic [3:0]  first_count,
    output logic [9:0]  errors
);

  parameter real HALF_TICK = 488.28125;
  parameter int HOLD_TICKS = 8;

  logic mode;
  logic [4:0] start;

  initial clk = 1'b0;
  always #(HALF_TICK) clk = ~clk;

  lowkeep_controller controller (
      .clk, .rst_n, .ret, .mode, .start, .margin, .dwell, .flip,
      .code, .crst, .sclk, .sleep, .ready, .active, .suspect
  );

  // largest count at the first strobe after each entry
  logic first_seen;
  always @(posedge clk) begin
    if (controller.phase == controller.REFRESH) first_seen <= 1'b0;
    else if (controller.phase == controller.DWELLING && controller.strobe && !first_seen) begin
      first_seen <= 1'b1;
      if (controller.count > first_count) first_count <= controller.count;
    end
  end

  task automatic edges(input int count);
    repeat (count) @(clk);
  endtask

  task automatic write_row(input int row, input logic [15:0] data);
    din = data;
    edges(1);
    we = 1'b1;
    wl[row] = 1'b1;
    edges(1);
    wl[row] = 1'b0;
    edges(1);
    we = 1'b0;
    edges(1);
  endtask

  // one precharge and one wordline pulse a row, one column a strobe
  task automatic read_row(input int row, input logic [15:0] expected);
    pre_n = 1'b0;
    edges(1);
    pre_n = 1'b1;
    edges(1);
    wl[row] = 1'b1;
    csel[0] = 1'b1;
    edges(1);
    for (int column = 0; column < 16; column++) begin
      sae = 1'b1;
      edges(1);
      if (dout !== expected[column]) errors = errors + 10'd1;
      sae = 1'b0;
      csel[column] = 1'b0;
      if (column < 15) csel[column+1] = 1'b1;
      else wl[row] = 1'b0;
      edges(1);
    end
  endtask

  function automatic logic [15:0] pattern(input int row, input logic inverse);
    return {8{(row % 2 == 0) ? 2'b10 : 2'b01}} ^ {16{inverse}};
  endfunction

  task automatic retention(input logic hold, input logic [4:0] first);
    mode = hold;
    start = first;
    ret = 1'b1;
    wait (ready);
    settled = settled + 2'd1;
    repeat (HOLD_TICKS) @(posedge clk);
    ret = 1'b0;
    wait (active);
    edges(2);
  endtask

  initial begin
    pre_n = 1'b0;
    we = 1'b0;
    sae = 1'b0;
    wl = '0;
    csel = '0;
    din = '0;
    ret = 1'b0;
    mode = 1'b0;
    start = 5'd31;
    done = 1'b0;
    settled = '0;
    first_count = '0;
    first_seen = 1'b1;
    errors = '0;

    wait (rst_n);
    wait (active);
    edges(2);

    // checkerboard, search from four codes above the settle point
    for (int row = 0; row < 16; row++) write_row(row, pattern(row, 1'b0));
    retention(1'b0, (settle > 5'd27) ? 5'd31 : settle + 5'd4);
    for (int row = 0; row < 16; row++) read_row(row, pattern(row, 1'b0));

    // inverse, hold mode at the code the search settled on
    for (int row = 0; row < 16; row++) write_row(row, pattern(row, 1'b1));
    retention(1'b1, code);
    for (int row = 0; row < 16; row++) read_row(row, pattern(row, 1'b1));

    pre_n = 1'b0;
    done = 1'b1;
  end

endmodule
