// ------------------------------------------------------------------------------
// sequencer_reset.sv  --  reset test of the wake-up sequencer in Icarus
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset;

  localparam real PERIOD = 1000.0;
  localparam int  LIMIT  = 1000;

  logic clk;
  logic rst_n;
  logic en;
  logic power_good;
  logic bias_en;
  logic amp_en;
  logic gate_en;
  logic ready;

  bit   clock_on;
  int   checks;
  int   states;
  int   high_outputs;
  int   unknown_registers;
  logic [3:0] unknown_seen = '0;

  lirreg_sequencer dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .en         (en),
    .power_good (power_good),
    .bias_en    (bias_en),
    .amp_en     (amp_en),
    .gate_en    (gate_en),
    .ready      (ready)
  );

  // Icarus 13 gets $isunknown wrong, so every check reads these plain wires
  // bit by bit. A reduction XOR is unknown if any bit of the register is.
  wire [3:0] outputs   = {bias_en, amp_en, gate_en, ready};
  wire [5:0] registers = {^dut.en_meta, ^dut.en_sync, ^dut.power_good_meta,
                          ^dut.power_good_sync, ^dut.state, ^dut.count};

  string output_names[4]   = '{"ready", "gate_en", "amp_en", "bias_en"};
  string register_names[6] = '{"count", "state", "power_good_sync", "power_good_meta",
                               "en_sync", "en_meta"};

  // ----------------------------------------------------------------------------
  // Clock
  // ----------------------------------------------------------------------------

  // clk stays unknown until the test starts it, so that the first reset is
  // asserted with no clock edge behind it, as at power-up.
  always begin
    wait (clock_on);
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // Stimuli change a quarter period after the rising edge, away from both edges.
  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #(PERIOD / 4);
  endtask

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  // bias_en, amp_en and gate_en of each state. Ready may be high in READY_ON
  // alone, and is low there while a fall of power good passes through.
  function automatic logic [2:0] decoded(input logic [2:0] state);
    case (state)
      dut.OFF:       return 3'b000;
      dut.BIAS_ON:   return 3'b100;
      dut.AMP_ON:    return 3'b110;
      dut.GATE_ON:   return 3'b111;
      dut.READY_ON:  return 3'b111;
      dut.STOP_AMP:  return 3'b110;
      dut.STOP_BIAS: return 3'b100;
      default:       return 3'bxxx;
    endcase
  endfunction

  task automatic check_reset(input string where);
    checks++;
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknown_seen[bit_index] = 1'b1;
        $display("unknown output %s %s", output_names[bit_index], where);
      end else if (outputs[bit_index] === 1'b1) begin
        high_outputs++;
        $display("output %s high %s", output_names[bit_index], where);
      end
    end
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      if (registers[bit_index] !== 1'b0 && registers[bit_index] !== 1'b1) begin
        unknown_registers++;
        $display("unknown register %s %s", register_names[bit_index], where);
      end
    end
  endtask

  // Stops the test unless the sequencer holds exactly this state, count,
  // power good synchroniser and ready.
  task automatic expect_here(input string name, input logic [2:0] state, input int count,
                             input logic meta, input logic sync, input logic ready_level);
    if (dut.state !== state || dut.count !== count || dut.power_good_meta !== meta
        || dut.power_good_sync !== sync || ready !== ready_level)
      $fatal(1, "%s: state %0d, count %0d, power good flops %b%b and ready %b, not %0d, %0d, %b%b and %b",
             name, dut.state, dut.count, dut.power_good_meta, dut.power_good_sync, ready,
             state, count, meta, sync, ready_level);
  endtask

  // ----------------------------------------------------------------------------
  // Moves between states
  // ----------------------------------------------------------------------------

  task automatic wake_to(input logic [2:0] state, input int count);
    int waited = 0;
    en = 1'b1;
    while (!(dut.state === state && dut.count === count)) begin
      if (waited == LIMIT)
        $fatal(1, "state %0d with count %0d not reached in %0d clocks", state, count, LIMIT);
      clocks(1);
      waited++;
    end
  endtask

  task automatic shut_to(input logic [2:0] state);
    int waited = 0;
    en = 1'b0;
    while (dut.state !== state) begin
      if (waited == LIMIT)
        $fatal(1, "state %0d not reached in %0d clocks after en fell", state, LIMIT);
      clocks(1);
      waited++;
    end
  endtask

  // Reset is asserted between edges with en and power good as they stand,
  // held for three clocks, and released with en low. The sequencer must then
  // sit in OFF.
  task automatic reset_here(input string name);
    string where;

    if (outputs[3:1] !== decoded(dut.state) || (ready !== 1'b0 && dut.state !== dut.READY_ON))
      $fatal(1, "%s: outputs %b before reset do not match the state", name, outputs);
    states++;

    where = $sformatf("when reset is asserted in %s", name);
    rst_n = 1'b0;
    #1;
    check_reset(where);

    where = $sformatf("while reset is held after %s", name);
    for (int clock = 0; clock < 3; clock++) begin
      clocks(1);
      check_reset(where);
    end

    en = 1'b0;
    clocks(1);
    rst_n = 1'b1;
    where = $sformatf("after reset is released from %s", name);
    for (int clock = 0; clock < 3; clock++) begin
      clocks(1);
      check_reset(where);
    end
    if (dut.state !== dut.OFF)
      $fatal(1, "%s: state %b after reset, not OFF", name, dut.state);
  endtask

  // ----------------------------------------------------------------------------
  // Test
  // ----------------------------------------------------------------------------

  initial begin
    // power-up, clock stopped
    #(PERIOD);
    rst_n = 1'b0;
    #1;
    check_reset("when reset is asserted at power-up");

    // en, power good and the clock start during reset
    clk        = 1'b0;
    en         = 1'b1;
    power_good = 1'b1;
    clock_on   = 1'b1;
    for (int clock = 0; clock < 4; clock++) begin
      clocks(1);
      check_reset("while reset is held from power-up");
    end
    en = 1'b0;
    clocks(1);
    rst_n = 1'b1;
    for (int clock = 0; clock < 3; clock++) begin
      clocks(1);
      check_reset("after reset is released from power-up");
    end

    // ---- off, en and power good in their synchronisers ----------------------------
    power_good = 1'b0;
    en = 1'b1;
    clocks(1);
    if (dut.en_meta !== 1'b1 || dut.en_sync !== 1'b0)
      $fatal(1, "en did not reach the first synchroniser flop alone");
    reset_here("OFF, en in the first synchroniser flop");

    en = 1'b1;
    clocks(2);
    if (dut.en_sync !== 1'b1 || dut.state !== dut.OFF)
      $fatal(1, "en did not reach the second synchroniser flop with the state still OFF");
    reset_here("OFF, en synchronised");

    power_good = 1'b1;
    clocks(1);
    expect_here("power good rising in OFF", dut.OFF, 0, 1'b1, 1'b0, 1'b0);
    reset_here("OFF, power good in the first synchroniser flop");

    clocks(2);
    expect_here("power good high in OFF", dut.OFF, 0, 1'b1, 1'b1, 1'b0);
    reset_here("OFF, power good synchronised");

    // ---- wake-up with power good low, start, middle and end of each count ---------
    power_good = 1'b0;
    wake_to(dut.BIAS_ON, 0);
    reset_here("BIAS_ON, count 0");
    wake_to(dut.BIAS_ON, 8);
    reset_here("BIAS_ON, count 8");
    wake_to(dut.BIAS_ON, 15);
    reset_here("BIAS_ON, count 15");

    wake_to(dut.AMP_ON, 0);
    reset_here("AMP_ON, count 0");
    wake_to(dut.AMP_ON, 4);
    reset_here("AMP_ON, count 4");
    wake_to(dut.AMP_ON, 7);
    reset_here("AMP_ON, count 7");

    wake_to(dut.GATE_ON, 0);
    reset_here("GATE_ON, count 0");
    wake_to(dut.GATE_ON, 0);
    clocks(dut.READY_CLOCKS + 4);
    expect_here("power good low in GATE_ON", dut.GATE_ON, 0, 1'b0, 1'b0, 1'b0);
    reset_here("GATE_ON, waiting for power good");

    // ---- power good rising in GATE_ON ------------------------------------------
    wake_to(dut.GATE_ON, 0);
    clocks(4);
    power_good = 1'b1;
    clocks(1);
    expect_here("power good rising in GATE_ON", dut.GATE_ON, 0, 1'b1, 1'b0, 1'b0);
    reset_here("GATE_ON, power good in the first synchroniser flop");

    power_good = 1'b0;
    wake_to(dut.GATE_ON, 0);
    power_good = 1'b1;
    clocks(2);
    expect_here("power good synchronised in GATE_ON", dut.GATE_ON, 0, 1'b1, 1'b1, 1'b0);
    reset_here("GATE_ON, power good synchronised");

    // ---- wake-up with power good high, through each count --------------------------
    power_good = 1'b1;
    wake_to(dut.BIAS_ON, 8);
    reset_here("BIAS_ON, power good high");
    wake_to(dut.AMP_ON, 4);
    reset_here("AMP_ON, power good high");

    wake_to(dut.GATE_ON, 0);
    reset_here("GATE_ON, count 0, power good high");
    wake_to(dut.GATE_ON, dut.READY_CLOCKS / 2);
    reset_here("GATE_ON, middle of its count");
    wake_to(dut.GATE_ON, dut.READY_CLOCKS - 1);
    reset_here("GATE_ON, end of its count");

    wake_to(dut.READY_ON, 0);
    expect_here("ready", dut.READY_ON, 0, 1'b1, 1'b1, 1'b1);
    reset_here("READY_ON, power good high");

    // ---- power good falling in READY_ON --------------------------------------------
    power_good = 1'b1;
    wake_to(dut.READY_ON, 0);
    power_good = 1'b0;
    clocks(1);
    expect_here("power good falling in READY_ON", dut.READY_ON, 0, 1'b0, 1'b1, 1'b1);
    reset_here("READY_ON, power good falling in the first synchroniser flop");

    power_good = 1'b1;
    wake_to(dut.READY_ON, 0);
    power_good = 1'b0;
    clocks(2);
    expect_here("ready dropped in READY_ON", dut.READY_ON, 0, 1'b0, 1'b0, 1'b0);
    reset_here("READY_ON, ready dropped by power good");

    power_good = 1'b1;
    wake_to(dut.READY_ON, 0);
    power_good = 1'b0;
    clocks(3);
    expect_here("back to the count after ready dropped", dut.GATE_ON, 0, 1'b0, 1'b0, 1'b0);
    if (gate_en !== 1'b1)
      $fatal(1, "gate_en fell with power good");
    reset_here("GATE_ON, after ready dropped");

    // a low of one clock only still drops ready and restarts the count
    power_good = 1'b1;
    wake_to(dut.READY_ON, 0);
    power_good = 1'b0;
    clocks(1);
    power_good = 1'b1;
    clocks(1);
    expect_here("power good low for one clock in READY_ON", dut.READY_ON, 0, 1'b1, 1'b0, 1'b0);
    reset_here("READY_ON, power good low for one clock");

    power_good = 1'b1;
    wake_to(dut.READY_ON, 0);
    power_good = 1'b0;
    clocks(1);
    power_good = 1'b1;
    clocks(2);
    expect_here("count after a short low of power good", dut.GATE_ON, 0, 1'b1, 1'b1, 1'b0);
    clocks(dut.READY_CLOCKS - 1);
    expect_here("end of the count after a short low", dut.GATE_ON, dut.READY_CLOCKS - 1, 1'b1, 1'b1, 1'b0);
    clocks(1);
    expect_here("ready again after a full count", dut.READY_ON, 0, 1'b1, 1'b1, 1'b1);
    reset_here("READY_ON, again after power good returned");

    // ---- power good falling during the count -----------------------------------------
    power_good = 1'b1;
    wake_to(dut.GATE_ON, dut.READY_CLOCKS / 2);
    power_good = 1'b0;
    clocks(1);
    expect_here("power good falling in GATE_ON", dut.GATE_ON, dut.READY_CLOCKS / 2 + 1, 1'b0, 1'b1, 1'b0);
    reset_here("GATE_ON, power good falling in the first synchroniser flop");

    power_good = 1'b1;
    wake_to(dut.GATE_ON, dut.READY_CLOCKS / 2);
    power_good = 1'b0;
    clocks(2);
    expect_here("power good fallen in GATE_ON", dut.GATE_ON, dut.READY_CLOCKS / 2 + 2, 1'b0, 1'b0, 1'b0);
    clocks(1);
    expect_here("count cleared in GATE_ON", dut.GATE_ON, 0, 1'b0, 1'b0, 1'b0);
    reset_here("GATE_ON, count cleared by power good");

    // a full count again after power good returns
    power_good = 1'b1;
    wake_to(dut.GATE_ON, dut.READY_CLOCKS / 2);
    power_good = 1'b0;
    clocks(4);
    power_good = 1'b1;
    clocks(2 + dut.READY_CLOCKS - 1);
    expect_here("count restarted in GATE_ON", dut.GATE_ON, dut.READY_CLOCKS - 1, 1'b1, 1'b1, 1'b0);
    reset_here("GATE_ON, end of a count restarted by power good");

    // power good falls as the count ends: READY_ON is entered with ready low
    power_good = 1'b1;
    wake_to(dut.GATE_ON, dut.READY_CLOCKS - 2);
    power_good = 1'b0;
    clocks(2);
    expect_here("power good falling at the end of the count", dut.READY_ON, 0, 1'b0, 1'b0, 1'b0);
    reset_here("READY_ON, entered as power good fell");

    // ---- shutdown from each state that en can leave --------------------------------
    power_good = 1'b0;
    wake_to(dut.BIAS_ON, 8);
    shut_to(dut.OFF);
    reset_here("OFF, after en fell in BIAS_ON");

    wake_to(dut.AMP_ON, 4);
    shut_to(dut.STOP_BIAS);
    reset_here("STOP_BIAS, after en fell in AMP_ON");

    wake_to(dut.GATE_ON, 0);
    shut_to(dut.STOP_AMP);
    reset_here("STOP_AMP, after en fell in GATE_ON, power good low");

    power_good = 1'b1;
    wake_to(dut.GATE_ON, dut.READY_CLOCKS / 2);
    shut_to(dut.STOP_AMP);
    reset_here("STOP_AMP, after en fell in GATE_ON");

    wake_to(dut.READY_ON, 0);
    shut_to(dut.STOP_AMP);
    reset_here("STOP_AMP, after en fell in READY_ON");

    wake_to(dut.READY_ON, 0);
    shut_to(dut.STOP_BIAS);
    reset_here("STOP_BIAS, after en fell in READY_ON");

    wake_to(dut.READY_ON, 0);
    shut_to(dut.OFF);
    reset_here("OFF, after en fell in READY_ON, power good high");

    wake_to(dut.READY_ON, 0);
    power_good = 1'b0;
    shut_to(dut.STOP_AMP);
    reset_here("STOP_AMP, after en and power good fell together in READY_ON");

    power_good = 1'b1;
    wake_to(dut.READY_ON, 0);
    power_good = 1'b0;
    clocks(2);
    en = 1'b0;
    clocks(1);
    expect_here("en falling after ready dropped", dut.GATE_ON, 0, 1'b0, 1'b0, 1'b0);
    shut_to(dut.STOP_BIAS);
    reset_here("STOP_BIAS, after en fell with ready dropped");

    // result
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    if (unknown_seen != 4'b0000 || unknown_registers != 0 || high_outputs != 0)
      $fatal(1, "reset test failed: %0d outputs unknown, %0d unknown registers and %0d high outputs in %0d checks",
             $countones(unknown_seen), unknown_registers, high_outputs, checks);
    $display("reset test passed: %0d checks in %0d states", checks, states);
    $finish;
  end

endmodule
