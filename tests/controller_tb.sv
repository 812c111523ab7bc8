`timescale 1us / 1ns

module controller_tb;

  localparam real TICK = 976.5625;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ret = 1'b0;
  logic mode = 1'b0;
  logic [4:0] start = 5'd31;
  logic [2:0] margin = 3'd2;
  logic [3:0] dwell = 4'd1;
  logic [7:0] flip;
  logic [4:0] code;
  logic crst, sclk, sleep, ready, active, suspect, floor;

  lowkeep_controller dut (
      .clk, .rst_n, .ret, .mode, .start, .margin, .dwell, .flip,
      .code, .crst, .sclk, .sleep, .ready, .active, .suspect, .floor
  );

  always #(TICK / 2) clk = ~clk;

  // canary model: canary i flips while the rail sits below its trip code, and crst rewrites it
  int trip[8];
  logic [7:0] flipped = '0;
  logic [7:0] latched = '0;
  logic [7:0] forced = '0;
  int dwell_seen;

  always @(posedge clk) begin
    for (int i = 0; i < 8; i++) begin
      if (crst) flipped[i] <= 1'b0;
      else if (sleep && (code < trip[i] || forced[i])) flipped[i] <= 1'b1;
    end
  end

  always @(posedge sclk) latched <= flipped;
  assign flip = latched;

  int failures = 0;
  int unknown_outputs = 0;
  int cases = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t: %s (code %0d ready %b sleep %b suspect %b)", $time, what, code, ready, sleep, suspect);
  endtask

  task automatic expect_true(input bit condition, input string what);
    if (!condition) fail(what);
  endtask

  // every output must be known from the first tick after reset on
  always @(negedge clk) begin
    if (rst_n && ((^{code, crst, sclk, sleep, ready, active, suspect, floor}) === 1'bx)) begin
      unknown_outputs++;
      $display("UNKNOWN %0t: outputs %b", $time, {code, crst, sclk, sleep, ready, active, suspect, floor});
    end
  end

  // canaries are released at full supply: the header turns off only a tick or more after crst has fallen
  logic crst_last = 1'b0;
  logic sleep_last = 1'b0;
  always @(negedge clk) begin
    if (rst_n && sleep && !sleep_last && (crst || crst_last)) fail("header off in the tick that crst fell");
    crst_last <= crst;
    sleep_last <= sleep;
  end

  task automatic ticks(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic set_trips(input int t0, t1, t2, t3, t4, t5, t6, t7);
    trip = '{t0, t1, t2, t3, t4, t5, t6, t7};
    forced = '0;
  endtask

  task automatic reset_all();
    rst_n = 1'b0;
    ret = 1'b0;
    ticks(2);
    rst_n = 1'b1;
    ticks(4);
  endtask

  task automatic wait_ready(input int limit, input string what);
    int waited = 0;
    while (!ready && waited < limit) begin
      ticks(1);
      waited++;
    end
    expect_true(ready, {what, ": READY never rose"});
  endtask

  task automatic enter(input bit hold, input int first);
    mode = hold;
    start = first[4:0];
    ret = 1'b1;
  endtask

  task automatic leave();
    ret = 1'b0;
    #1;
    expect_true(!sleep, "header not on at once after RET fell");
    expect_true(!ready, "READY still high after RET fell");
    ticks(1);
    expect_true(!active, "ACTIVE rose within one tick of RET falling");
    ticks(3);
    expect_true(active, "ACTIVE not high four ticks after RET fell");
  endtask

  task automatic hold_code(input int value, input int count, input string what);
    repeat (count) begin
      ticks(1);
      if (code != value || !ready) begin
        fail({what, ": code moved or READY fell"});
        return;
      end
    end
  endtask

  initial begin
    // reset state: header on, nothing ready
    rst_n = 1'b0;
    set_trips(14, 13, 13, 12, 12, 11, 10, 9);
    #(TICK * 2.3);
    expect_true(!sleep && !ready && !crst, "reset state is not header on and idle");
    rst_n = 1'b1;
    ticks(4);
    expect_true(active && !sleep, "ACTIVE low or header off after reset");

    // search from four codes above the settle point: majority trip below 12, settles at 11 + 2
    cases++;
    enter(0, 17);
    wait_ready(200, "search");
    expect_true(code == 13, "search settled away from the trip plus MARGIN");
    expect_true(!suspect, "SUSPECT set in a clean search");
    expect_true(!floor, "FLOOR set after a trip");
    hold_code(13, 50, "settled search");
    leave();

    // dwell: code steps once every 2^DWELL ticks
    cases++;
    dwell = 4'd3;
    enter(0, 20);
    wait (code == 19);
    dwell_seen = 0;
    while (code == 19) begin
      ticks(1);
      dwell_seen++;
    end
    expect_true(dwell_seen == 8, $sformatf("a code was held for %0d ticks, not 2^DWELL", dwell_seen));
    wait_ready(400, "long dwell");
    expect_true(code == 13, "long dwell settled elsewhere");
    leave();
    dwell = 4'd1;

    // R6: start three and four codes below the trip, both modes
    for (int below = 3; below <= 4; below++) begin
      for (int hold = 0; hold <= 1; hold++) begin
        cases++;
        enter(hold[0], 11 - below);
        wait_ready(400, "start below the trip");
        expect_true(code == 13, $sformatf("start %0d below (mode %0d) settled at %0d", below, hold, code));
        expect_true(suspect, "SUSPECT not set after a first count of five or more");
        leave();
      end
    end

    // all eight flipped at the first count
    cases++;
    forced = 8'hff;
    enter(0, 17);
    ticks(12);
    expect_true(!ready, "READY with every canary flipped");
    expect_true(suspect, "SUSPECT not set with every canary flipped");
    forced = '0;
    wait_ready(400, "recovery after all flipped");
    expect_true(code == 13, "recovery settled elsewhere");
    leave();

    // R7: one extra flip after READY raises CODE by one, which then holds
    cases++;
    enter(0, 17);
    wait_ready(200, "search before drift");
    ticks(3);
    trip[1] = 14;
    ticks(3);
    expect_true(code == 14, $sformatf("one extra flip moved code to %0d, not 14", code));
    hold_code(14, 50, "after one step");
    leave();
    set_trips(14, 13, 13, 12, 12, 11, 10, 9);

    // R7: hold mode with two canaries above START takes them as its reference
    cases++;
    reset_all();
    set_trips(16, 15, 12, 12, 12, 11, 10, 9);
    enter(1, 13);
    wait_ready(20, "hold mode");
    expect_true(code == 13, "hold mode moved off START");
    expect_true(!suspect, "SUSPECT set in a clean hold entry");
    hold_code(13, 50, "hold mode");
    leave();

    // every canary flips within the final step: settles once, then stays
    cases++;
    set_trips(12, 12, 12, 12, 12, 12, 12, 12);
    enter(0, 16);
    wait_ready(200, "all in one step");
    expect_true(code == 13, "all-in-one-step settled elsewhere");
    hold_code(13, 50, "all in one step");
    leave();

    // three monitor steps start a new search
    cases++;
    set_trips(14, 13, 13, 12, 12, 11, 10, 9);
    enter(0, 17);
    wait_ready(200, "search before three steps");
    forced = 8'b0000_0011;
    ticks(4);
    forced = 8'b0000_0111;
    ticks(4);
    forced = 8'b0000_1111;
    ticks(2);
    expect_true(!ready, "third monitor step did not start a new search");
    forced = '0;
    wait_ready(400, "search after three steps");
    expect_true(code == 13, "new search settled elsewhere");
    leave();

    // eight flipped while settled: new search and SUSPECT
    cases++;
    enter(0, 17);
    wait_ready(200, "search before collapse");
    expect_true(!suspect, "SUSPECT set before the collapse");
    forced = 8'hff;
    ticks(3);
    expect_true(!ready && suspect, "all eight flipped did not restart with SUSPECT");
    forced = '0;
    wait_ready(400, "search after collapse");
    leave();

    // R14, R19: no majority down to code 0 settles at code MARGIN with FLOOR high
    cases++;
    set_trips(0, 0, 0, 0, 0, 0, 0, 0);
    enter(0, 4);
    wait_ready(200, "floor settle");
    expect_true(code == 2, $sformatf("floor settle at code %0d, not MARGIN", code));
    expect_true(floor && !suspect, "floor settle without FLOOR, or with SUSPECT");
    hold_code(2, 50, "floor settle");
    leave();
    expect_true(!floor, "FLOOR still high after wake");

    // a trip at the first code above 0 is a trip, not a floor
    cases++;
    set_trips(1, 1, 1, 1, 1, 0, 0, 0);
    enter(0, 4);
    wait_ready(200, "trip at code 0");
    expect_true(code == 2 && !floor, $sformatf("trip at code 0 settled at %0d with FLOOR %b", code, floor));
    leave();
    set_trips(14, 13, 13, 12, 12, 11, 10, 9);

    // wake in the middle of a search
    cases++;
    enter(0, 25);
    ticks(8);
    expect_true(sleep, "header not off during the search");
    leave();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if ((failures != 0 || unknown_outputs != 0) && !$test$plusargs("report")) $fatal(1, "controller testbench failed");
    $finish;
  end

  initial begin
    #(TICK * 20000);
    $display("failures = %0d", failures + 1);
    $fatal(1, "controller testbench timed out");
  end

endmodule
