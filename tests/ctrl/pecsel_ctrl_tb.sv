`timescale 1ns / 1ps

// Self-checking testbench of the Pecsel sequencer
module pecsel_ctrl_tb;

  logic CLK = 1'b0, RST_N = 1'b0, PD = 1'bx, CE = 1'bx, WE = 1'bx;
  logic [5:0] A = 'x;
  logic [3:0] D = 'x;
  logic PRE, PHI1, PHI2, SAEN, WEN, WLEN, LAT, SLEEP, CLAMP, BUSY;
  logic [3:0] SEL, RA, DIN;

  pecsel_ctrl dut (.*);

  always #1 CLK = !CLK;

  int failures = 0;
  int reset_unknowns = 0;
  bit watching = 1'b0;

  // periphery controls in table order, SEL as one bit
  wire [7:0] controls = {PRE, PHI1, PHI2, SAEN, WEN, WLEN, LAT, |SEL};
  localparam logic [7:0] IDLE_ROW = 8'b1101_0000;
  localparam logic [7:0] SLEEP_ROW = 8'b0000_0000;
  // rows after edges 0 to 5 of a read and 0 to 4 of a write, edge 0 in the low byte
  localparam logic [47:0] READ_ROWS = {
    IDLE_ROW, 8'b0011_0001, 8'b0011_0011, 8'b0011_0101, 8'b0101_0101, 8'b0101_0101
  };
  localparam logic [39:0] WRITE_ROWS = {IDLE_ROW, 8'b0101_1001, 8'b0101_1101, 8'b0101_1101, 8'b0101_1101};

  task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0b, want %0b at %0.1f ns", what, got, want, $realtime);
    end
  endtask

  // Stimulus changes, and outputs are sampled, 0.5 ns after each rising edge.
  task automatic tick(input int count = 1);
    repeat (count) @(posedge CLK);
    #0.5;
  endtask

  task automatic request(input logic write, input logic [5:0] address, input logic [3:0] data);
    CE = 1'b1;
    WE = write;
    A  = address;
    D  = data;
  endtask

  // inputs move away after the edge, to show that they were registered
  task automatic drop_request();
    CE = 1'b0;
    WE = 1'b0;
    A  = ~A;
    D  = ~D;
  endtask

  // RST_N low for two edges, then the first edge after release
  task automatic reset();
    RST_N = 1'b0;
    tick(2);
    RST_N = 1'b1;
    tick();
  endtask

  // one access, edge 0 next
  task automatic expect_access(input string name, input logic write, input logic [5:0] address,
                               input logic [3:0] data);
    int last = write ? 4 : 5;
    for (int k = 0; k <= last; k++) begin
      string at = $sformatf("%s edge %0d", name, k);
      tick();
      if (k == 0) drop_request();
      check({at, " controls"}, controls, write ? WRITE_ROWS[8*k+:8] : READ_ROWS[8*k+:8]);
      check({at, " SEL"}, SEL, k < last ? 4'b0001 << address[1:0] : 4'b0000);
      check({at, " RA"}, RA, address[5:2]);
      check({at, " DIN"}, DIN, k < last ? data : 4'b0000);
      check({at, " BUSY"}, BUSY, k < last);
      check({at, " CLAMP"}, CLAMP, 0);
    end
  endtask

  // from awake and idle into sleep
  task automatic enter_sleep();
    PD = 1'b1;
    tick();
    check("sleep controls", controls, SLEEP_ROW);
    check("sleep SLEEP CLAMP DIN", {SLEEP, CLAMP, DIN}, 6'b110000);
  endtask

  // PD falls mid-cycle, then e0
  task automatic wake();
    #0.5 PD = 1'b0;
    #0.1 check("header on at PD fall", SLEEP, 0);
    check("clamped before e0", {controls, CLAMP}, {SLEEP_ROW, 1'b1});
    tick();
    check("e0 controls and CLAMP", {controls, CLAMP}, {IDLE_ROW, 1'b1});
  endtask

  // Every change that restores the lines must find LAT closed for a whole cycle.
  realtime lat_closed = 0;
  always @(negedge LAT) lat_closed = $realtime;
  always @(posedge PRE or negedge SAEN or negedge PHI2)
    if (RST_N && (LAT || $realtime - lat_closed < 1.9)) begin
      failures++;
      $display("FAIL restore at %0.1f ns while LAT open or just closed", $realtime);
    end

  // An XOR over every output is unknown as soon as one bit is. Icarus's $isunknown gives false hits on a
  // concatenation of variables, so it is not used here.
  wire [20:0] outputs = {controls, SEL, RA, DIN, SLEEP, CLAMP, BUSY};
  always @(negedge CLK)
    if (watching && ^outputs === 1'bx) begin
      reset_unknowns++;
      $display("UNKNOWN output at %0.1f ns: %b", $realtime, outputs);
    end

  initial begin
    // reset with every input unknown
    tick(2);
    RST_N = 1'b1;
    watching = 1'b1;
    tick(4);
    check("idle with unknown inputs", {controls, SLEEP, BUSY}, {IDLE_ROW, 2'b00});

    // unknown WE, A and D still give a known read
    PD = 1'b0;
    CE = 1'b1;
    expect_access("read with unknown A", 0, 6'd0, 4'd0);
    PD = 1'b0;
    reset();

    // read and write sequences
    request(1, 6'b101110, 4'b1010);
    expect_access("write", 1, 6'b101110, 4'b1010);
    request(0, 6'b010001, 4'b0110);
    expect_access("read", 0, 6'b010001, 4'b0110);
    request(0, 6'b111111, 4'b1111);
    expect_access("read", 0, 6'b111111, 4'b1111);

    // a request taken during a read waits for edge 6, and a second one is ignored
    request(0, 6'b000100, 4'b0001);
    tick();
    drop_request();
    tick();
    request(1, 6'b100111, 4'b1001);
    tick();
    drop_request();
    request(0, 6'b000000, 4'b0000);
    tick();
    drop_request();
    check("held through the read", {BUSY, RA}, {1'b1, 4'b0001});
    tick(2);
    check("read ends, held write pending", {controls, BUSY}, {IDLE_ROW, 1'b1});
    expect_access("held write", 1, 6'b100111, 4'b1001);
    tick(3);
    check("second request ignored", {controls, BUSY}, {IDLE_ROW, 1'b0});

    // CE in sleep
    enter_sleep();
    tick(3);
    request(0, 6'b110010, 4'b0011);
    tick();
    drop_request();
    check("CE in sleep holds", {controls, SLEEP, BUSY}, {SLEEP_ROW, 2'b11});
    tick(2);
    wake();
    check("CE in sleep, BUSY at e0", BUSY, 1);
    expect_access("read held in sleep", 0, 6'b110010, 4'b0011);

    // CE with PD on the same edge
    request(1, 6'b011101, 4'b0101);
    enter_sleep();
    drop_request();
    check("CE with PD, BUSY", BUSY, 1);
    tick(2);
    wake();
    expect_access("write held at sleep entry", 1, 6'b011101, 4'b0101);

    // CE at e0, then CE at e0 + 1
    enter_sleep();
    #0.5 PD = 1'b0;
    #0.5 request(0, 6'b001011, 4'b1100);
    tick();
    drop_request();
    check("CE at e0", {controls, CLAMP, BUSY}, {IDLE_ROW, 2'b11});
    expect_access("read held at e0", 0, 6'b001011, 4'b1100);
    enter_sleep();
    wake();
    request(1, 6'b100001, 4'b0111);
    expect_access("write at e0 + 1", 1, 6'b100001, 4'b0111);

    // PD high again at e0 + 1: the held read starts all the same, and sleep follows its end
    enter_sleep();
    request(0, 6'b010100, 4'b0000);
    tick();
    drop_request();
    wake();
    PD = 1'b1;
    tick();
    check("held read starts with PD high", controls, READ_ROWS[0+:8]);
    tick(4);
    check("held read, last step", controls, READ_ROWS[32+:8]);
    tick();
    check("sleep after the held read", {controls, SLEEP, BUSY}, {SLEEP_ROW, 2'b10});
    wake();
    tick();

    // PD during an access: the access ends, then sleep
    for (int write = 0; write <= 1; write++)
      for (int step = 0; step <= (write ? 3 : 4); step++) begin
        request(write, 6'b010110, 4'b1110);
        tick();
        drop_request();
        tick(step);
        PD = 1'b1;
        tick((write ? 3 : 4) - step);
        check($sformatf("PD at step %0d, last step", step), controls,
              write ? WRITE_ROWS[24+:8] : READ_ROWS[32+:8]);
        tick();
        check("access ended into sleep", {controls, SLEEP, CLAMP, BUSY}, {SLEEP_ROW, 3'b110});
        wake();
        tick();
      end

    // reset at each step
    for (int write = 0; write <= 1; write++)
      for (int step = 0; step <= (write ? 4 : 5); step++) begin
        request(write, 6'b100110, 4'b1011);
        tick();
        drop_request();
        tick(step);
        RST_N = 1'b0;
        #0.1 check($sformatf("reset at step %0d", step), {controls, CLAMP, BUSY, DIN}, {SLEEP_ROW, 2'b10, 4'b0000});
        tick();
        if (step < (write ? 4 : 5)) check("RA held one edge into reset", RA, 4'b1001);
        tick();
        check("RA cleared on the second edge", RA, 4'b0000);
        RST_N = 1'b1;
        tick();
        check("clamp on at the first edge", {controls, CLAMP}, {IDLE_ROW, 1'b1});
        tick();
        check("clamp off at the second edge", {controls, CLAMP}, {IDLE_ROW, 1'b0});
      end

    // reset in sleep
    enter_sleep();
    RST_N = 1'b0;
    #0.1 check("reset in sleep", {controls, SLEEP, CLAMP}, {SLEEP_ROW, 2'b11});
    tick(2);
    RST_N = 1'b1;
    tick();
    check("asleep again after reset", {controls, SLEEP, CLAMP}, {SLEEP_ROW, 2'b11});
    wake();
    tick();

    // SLEEP after eight edges of PD from every state
    for (int state = 0; state < 13; state++) begin
      // 0 idle, 1 to 5 read steps, 6 to 9 write steps, 10 wake-up, 11 reset release, 12 request held
      if (state >= 1 && state <= 9) begin
        request(state >= 6, 6'b000011, 4'b0000);
        tick();
        drop_request();
        tick(state >= 6 ? state - 6 : state - 1);
      end else if (state == 10) begin
        enter_sleep();
        wake();
      end else if (state == 11) begin
        RST_N = 1'b0;
        tick(2);
        RST_N = 1'b1;
      end else if (state == 12) begin
        request(0, 6'b000011, 4'b0000);
        tick();
        drop_request();
        request(1, 6'b000011, 4'b0000);
        tick();
        drop_request();
      end
      PD = 1'b1;
      tick(8);
      check($sformatf("SLEEP after eight edges from state %0d", state), {controls, SLEEP, CLAMP},
            {SLEEP_ROW, 2'b11});
      wake();
      tick(state == 12 ? 6 : 1);
    end

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
