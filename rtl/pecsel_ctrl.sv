`timescale 1ps / 1ps  // d_cosim advances Icarus in whole time units

// Access sequencer of the Pecsel SRAM macro. A one-hot chain of steps runs a read over six CLK cycles and a
// write over five, and every output to the periphery comes straight from a flop, so each step is one
// clock-to-Q after its edge. PD puts the macro to sleep at an idle edge or when the running access ends, and
// the first edge that sees PD low starts the wake-up. Reset also leaves the macro asleep. A request that cannot start at once is held in a
// one-entry register and starts at the first edge where the macro is ready, with BUSY high until it is done.
module pecsel_ctrl #(
    parameter int WAKE = 1
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       CE,
    input  logic       WE,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic       PRE,
    output logic       PHI1,
    output logic       PHI2,
    output logic       SAEN,
    output logic       WEN,
    output logic [3:0] SEL,
    output logic       WLEN,
    output logic [3:0] RA,
    output logic [3:0] DIN,
    output logic       LAT,
    output logic       SLEEP,
    output logic       CLAMP,
    output logic       BUSY
);

  // To close 2 ns at the slow corner, every flop is at most one gate from the next. The state therefore
  // carries redundant flags, and each update is written in its reduced form, which relies on these
  // invariants:
  //   free == (PRE | asleep | closing) == !stepping, and blocked, ready_held, ready_empty partition it
  //   ready_held implies held, ready_empty implies empty, empty == !held
  //   load_held == row_held == ready_held, load_new == row_new == ready_empty
  //   near_end == read_step[3] | write_step[2], phi1_keep == read_step[0] | write_step[0..2]
  //   wlen_keep == !(read_step[2] | write_step[2]) from the first edge on (its reset value is never used)

  // sequence
  logic asleep, closing, near_end, free, stepping;
  logic [3:0] read_step;  // after edges 0 to 3 of a read
  logic [2:0] write_step;  // after edges 0 to 2 of a write
  logic blocked;  // free, but no request can start at the next edge: asleep, closing or still cold
  logic ready_held, ready_empty;  // idle and warm, with or without a held request
  logic load_held, load_new, row_held, row_new;  // copies of ready_held and ready_empty for the data flops
  logic [WAKE-1:0] cold;
  logic phi1_keep, wlen_keep;

  // held request
  logic held, empty, held_read, held_write;
  logic [3:0] held_row, held_select, held_d;

  logic keep_row;

  // Unknown input bits read as 0, so an undriven pin starts nothing and never reaches the periphery as X.
  function automatic logic [12:0] known(input logic [12:0] value);
    for (int i = 0; i < 13; i++) begin
      if (value[i]) known[i] = 1'b1;
      else known[i] = 1'b0;
    end
  endfunction

  function automatic logic [3:0] decode(input logic [1:0] column);
    decode = 4'b0001 << column;
  endfunction

  logic pd, ce, we;
  logic [5:0] address;
  logic [3:0] data;
  assign {pd, ce, we, address, data} = known({PD, CE, WE, A, D});

  // decisions at this edge
  // A held request starts at the first ready edge whatever PD is, and PD is then taken when it ends. This
  // keeps PD out of the held start, which drives most of the flops.
  logic start_new, start, start_read, start_write;
  logic idle_next, asleep_next, warm_next, ready_held_next, ready_empty_next;
  logic [WAKE-1:0] cold_next;

  assign start_new = ready_empty & !pd & ce;
  assign start = ready_held | start_new;
  assign start_read = ready_held & held_read | start_new & !we;
  assign start_write = ready_held & held_write | start_new & we;

  assign idle_next = !pd & (blocked | ready_empty & !ce);
  assign asleep_next = pd & (blocked | ready_empty);
  assign cold_next = asleep_next ? '1 : WAKE'({cold, 1'b0});
  assign warm_next = !cold_next[WAKE-1];
  assign ready_held_next = warm_next & !pd & blocked & (held | ce);
  assign ready_empty_next = warm_next & !pd & !ce & (blocked & empty | row_new);

  // SEL and DIN share one copy of each ready flag and RA has another, so that no flag drives more flops than
  // it can without a buffer. Each copy reads the held flag in another way, which keeps synthesis from merging
  // them back.
  logic load_held_next, load_new_next, row_held_next, row_new_next;
  assign load_held_next = warm_next & !pd & blocked & (!empty | ce);
  assign load_new_next = warm_next & !pd & !ce & (blocked & !held | load_new);
  assign row_held_next = warm_next & !pd & blocked & (held | !empty | ce);
  assign row_new_next = warm_next & !pd & !ce & (blocked & !held & empty | row_new);

  // state and outputs
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      // Reset enters the sleep state, so a reset with PD high keeps the header off even with CLK stopped,
      // and a reset with PD low wakes through the ordinary path, CLAMP last.
      asleep      <= 1'b1;
      read_step   <= '0;
      write_step  <= '0;
      near_end    <= 1'b0;
      closing     <= 1'b0;
      free        <= 1'b1;
      stepping    <= 1'b0;
      blocked     <= 1'b1;
      ready_held  <= 1'b0;
      ready_empty <= 1'b0;
      load_held   <= 1'b0;
      load_new    <= 1'b0;
      row_held    <= 1'b0;
      row_new     <= 1'b0;
      cold        <= '1;
      held        <= 1'b0;
      empty       <= 1'b1;
      phi1_keep   <= 1'b0;
      wlen_keep   <= 1'b0;
      PRE         <= 1'b0;
      PHI1        <= 1'b0;
      PHI2        <= 1'b0;
      SAEN        <= 1'b0;
      WEN         <= 1'b0;
      WLEN        <= 1'b0;
      LAT         <= 1'b0;
      SEL         <= '0;
      DIN         <= '0;
      CLAMP       <= 1'b1;
      BUSY        <= 1'b0;
    end else begin
      asleep      <= asleep_next;
      read_step   <= {read_step[2:0], start_read};
      write_step  <= {write_step[1:0], start_write};
      near_end    <= read_step[2] | write_step[1];
      closing     <= near_end;
      free        <= blocked | near_end | ready_empty & (pd | !ce);
      stepping    <= !(blocked | near_end | ready_empty & (pd | !ce));
      blocked     <= asleep_next | near_end | idle_next & !warm_next;
      ready_held  <= ready_held_next;
      ready_empty <= ready_empty_next;
      load_held   <= load_held_next;
      load_new    <= load_new_next;
      row_held    <= row_held_next;
      row_new     <= row_new_next;
      cold        <= cold_next;

      // A CE that finds the macro busy, asleep or waking is held. One taken while a request is held is lost.
      held        <= !(ready_held | empty & !ce | ready_empty & !pd);
      empty       <= ready_held | empty & !ce | ready_empty & !pd;

      phi1_keep   <= start | write_step[0] | write_step[1];
      wlen_keep   <= !(read_step[1] | write_step[1]);

      PRE         <= idle_next;
      PHI1        <= !pd & free | ready_held | phi1_keep;
      PHI2        <= read_step[1] | PHI2 & !closing;
      // The sense amplifiers stand biased whenever the macro is awake, so their first stage has settled
      // long before PRE releases the lines at an edge 0.
      SAEN        <= !asleep_next;
      WEN         <= start_write | WEN & !closing;
      WLEN        <= start | WLEN & wlen_keep;
      LAT         <= read_step[2];
      SEL         <= {4{load_held}} & held_select | {4{load_new & !pd & ce}} & decode(address[1:0])
                   | {4{stepping}} & SEL;
      DIN         <= {4{load_held}} & held_d | {4{load_new & !pd & ce}} & data | {4{stepping}} & DIN;
      BUSY        <= held | ce | stepping;

      // The clamps stay on through the first awake edge, so they open a full cycle after the header turns on.
      CLAMP       <= asleep_next | CLAMP & cold[0];
    end
  end

  // While empty, the held register follows the pins at every edge, so a CE only has to set the held flag.
  always_ff @(posedge CLK) begin
    if (empty) begin
      held_read   <= !we;
      held_write  <= we;
      held_row    <= address[5:2];
      held_select <= decode(address[1:0]);
      held_d      <= data;
    end
  end

  // row address
  // RA follows the request (held or on the pins) at every edge where the macro is ready, and holds from the
  // edge that starts an access until the macro is ready again, at least one cycle after WLEN falls. Loading
  // it only with CE would put the start decision and a hold term in front of these flops, two gates.
  // RA stays out of the asynchronous reset, so a reset during an access cannot move the row while its
  // wordline is still falling. Such a reset clears it on the second edge that sees RST_N low, and one that
  // finds the macro ready, with every wordline off, clears it on the first.
  always_ff @(posedge CLK) begin
    keep_row <= RST_N & !idle_next;
    if (row_held) RA <= held_row;
    else if (row_new) RA <= address[5:2];
    else if (!keep_row) RA <= '0;
  end

  assign SLEEP = asleep & pd;

endmodule
