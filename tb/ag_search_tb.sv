// Self-checking testbench of ag_search around ag_model and a table-driven DUMP source
`timescale 1ns / 1ps

module ag_search_tb;

  localparam int  PATH_LENGTH   = 29;
  localparam int  SEARCH_CYCLES = 3_000_000;   // watchdog a search, about 30 full steps
  localparam int  RUN_CYCLES    = 8_000_000;
  localparam real I_LOAD        = 100e-6;
  localparam real V_SC          = 2.5;

  logic       CLK = 1'b0;
  logic       RST_N;
  logic       TRIG = 1'b0;
  logic       PD = 1'b0;
  logic       RSEL = 1'b0;
  logic [6:0] C_EN;
  logic [2:0] F_SEL;
  logic       BUSY;
  logic       model_dump;
  logic       table_dump = 1'b0;
  logic       use_table = 1'b0;
  logic       DUMP;

  assign DUMP = use_table ? table_dump && !PD : model_dump;

  always #125 CLK = ~CLK;

  ag_search dut (
    .CLK(CLK), .RST_N(RST_N), .TRIG(TRIG), .PD(PD), .DUMP(DUMP),
    .C_EN(C_EN), .F_SEL(F_SEL), .BUSY(BUSY)
  );

  ag_model #(.SEED(11)) model (
    .C_EN(C_EN), .F_SEL(F_SEL), .RSEL(RSEL), .PD(PD), .DUMP(model_dump)
  );

  int failures = 0;

  task automatic report(input string name, input bit pass, input string reason);
    if (pass) $display("PASS %s: %s", name, reason);
    else begin
      $display("FAIL %s: %s", name, reason);
      failures++;
    end
  endtask

  // Codes and the search path

  function automatic int path_index(input int cap, input int freq);
    if (freq == 0)  return cap;
    if (cap < 5)    return -1;
    return 8 + 3 * (freq - 1) + cap - 5;
  endfunction

  function automatic real frequency(input int freq);
    return 130e3 * 1.39 ** freq;
  endfunction

  function automatic int cap_of(input logic [6:0] c_en);
    return $countones(c_en);
  endfunction

  // Table-driven DUMP source: per path index a mean T_R and a dump length. With dithering on,
  // every T_R is a whole number of nominal switching periods, one more or one less at random,
  // with the right mean. Each period also moves by up to a quarter clock either way, because
  // a period of a whole number of clocks would sample every dump alike.
  real table_tr[0:PATH_LENGTH-1];
  real table_dump_length[0:PATH_LENGTH-1];
  bit  table_dither = 1'b0;
  int  table_seed = 5;

  function automatic real table_power(input int index);
    return I_LOAD * V_SC * table_dump_length[index] / table_tr[index];
  endfunction

  initial begin : table_source
    int   index, periods;
    real  period, tr;
    forever begin
      wait (use_table);
      index = path_index(cap_of(C_EN), F_SEL);
      if (index < 0) index = 0;
      tr = table_tr[index];
      if (table_dither) begin
        period  = 1.0 / frequency(F_SEL);
        periods = $floor(tr / period + ($unsigned($random(table_seed)) % 1000) / 1000.0);
        tr      = periods * period;
      end
      tr += (($unsigned($random(table_seed)) % 1000) / 1000.0 - 0.5) * 125e-9;
      table_dump = 1'b1;
      #(table_dump_length[index] * 1e9);
      table_dump = 1'b0;
      #((tr - table_dump_length[index]) * 1e9);
    end
  end

  // Search monitor. Each visited code keeps the delivered power over the eight DUMP periods
  // before it was left, which are the periods the search counted there.
  int  visit_cap[0:63];
  int  visit_freq[0:63];
  real visit_power[0:63];
  real visit_tr[0:63];
  int  visits = 0;
  bit  recording = 1'b0;
  real rise_time[0:8];
  real rise_energy[0:8];
  int  rises = 0;
  logic [6:0] last_c_en;
  logic [2:0] last_f_sel;
  logic       last_busy;

  always @(posedge DUMP)
    if (recording) begin
      for (int k = 0; k < 8; k++) begin
        rise_time[k]   = rise_time[k + 1];
        rise_energy[k] = rise_energy[k + 1];
      end
      rise_time[8]   = $realtime * 1e-9;
      rise_energy[8] = model.energy_load;
      rises++;
    end

  task automatic close_visit();
    int cap, freq;
    cap  = cap_of(last_c_en);
    freq = last_f_sel;
    visit_cap[visits]  = cap;
    visit_freq[visits] = freq;
    if (rises >= 9) begin
      visit_tr[visits]    = (rise_time[8] - rise_time[0]) / 8.0;
      visit_power[visits] = use_table ? table_power(path_index(cap, freq))
                                      : (rise_energy[8] - rise_energy[0]) / (rise_time[8] - rise_time[0]);
    end else
      visit_tr[visits] = 1.0;

    // The search saturates at a mean T_R of 1023 counts
    if (visit_tr[visits] >= 255.75e-6)
      visit_power[visits] = 0.0;
    if (visits < 63) visits++;
    rises = 0;
  endtask

  always @(posedge CLK) begin
    if (recording && (C_EN !== last_c_en || F_SEL !== last_f_sel || (last_busy && !BUSY)))
      close_visit();
    if (recording && last_busy && !BUSY)
      recording = 1'b0;
    last_c_en  = C_EN;
    last_f_sel = F_SEL;
    last_busy  = BUSY;
  end

  // Search control

  int lock_cap, lock_freq;
  bit locked;

  task automatic begin_recording();
    visits     = 0;
    rises      = 0;
    last_c_en  = C_EN;
    last_f_sel = F_SEL;
    recording  = 1'b1;
  endtask

  task automatic reset_pulse();
    @(negedge CLK);
    RST_N = 1'b0;
    repeat (4) @(negedge CLK);
    begin_recording();
    RST_N = 1'b1;
  endtask

  task automatic trigger_pulse();
    @(negedge CLK);
    TRIG = 1'b1;
    repeat (4) @(negedge CLK);
    begin_recording();
    TRIG = 1'b0;
  endtask

  task automatic wait_lock();
    int cycles;
    cycles = 0;
    repeat (8) @(posedge CLK);
    while (BUSY && cycles < SEARCH_CYCLES) begin
      @(posedge CLK);
      cycles++;
    end
    repeat (2) @(posedge CLK);
    locked    = !BUSY;
    lock_cap  = cap_of(C_EN);
    lock_freq = F_SEL;
    recording = 1'b0;
  endtask

  // Path checks

  function automatic real best_visit_power();
    real best;
    best = 0.0;
    for (int i = 0; i < visits; i++)
      if (visit_power[i] > best) best = visit_power[i];
    return best;
  endfunction

  function automatic int best_visit();
    int best;
    best = 0;
    for (int i = 1; i < visits; i++)
      if (visit_power[i] > visit_power[best]) best = i;
    return best;
  endfunction

  function automatic real lock_visit_power();
    real power;
    power = 0.0;
    for (int i = 0; i < visits; i++)
      if (visit_cap[i] == lock_cap && visit_freq[i] == lock_freq) power = visit_power[i];
    return power;
  endfunction

  function automatic bit cf_rising(input real ratio);
    for (int i = 1; i < visits; i++)
      if ((visit_cap[i] + 1) * ratio ** visit_freq[i] <= (visit_cap[i - 1] + 1) * ratio ** visit_freq[i - 1])
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit on_path();
    for (int i = 0; i < visits; i++)
      if (path_index(visit_cap[i], visit_freq[i]) != i) return 1'b0;
    return 1'b1;
  endfunction

  function automatic string path_text();
    string text;
    text = "";
    for (int i = 0; i < visits; i++)
      text = {text, $sformatf(" (%0d,%0d)", visit_cap[i], visit_freq[i])};
    return text;
  endfunction

  function automatic string lock_text();
    return $sformatf("lock (%0d,%0d) after %0d counts", lock_cap, lock_freq, visits);
  endfunction

  function automatic bit agree(input real power, input real reference);
    return power >= 0.99 * reference && reference >= 0.99 * power;
  endfunction

  // The lock must be the best count of the search, within the 1% that the counts resolve
  task automatic check_best(input string name);
    real best, power;
    best  = best_visit_power();
    power = lock_visit_power();
    report(name, locked && power >= 0.99 * best,
           $sformatf("%s, %.2f uW against the best count's %.2f uW;%s",
                     lock_text(), power * 1e6, best * 1e6, path_text()));
  endtask

  // Table checks, against the table's own powers
  task automatic check_code(input string name, input int cap, input int freq);
    report(name, locked && lock_cap == cap && lock_freq == freq,
           $sformatf("%s, expected (%0d,%0d);%s", lock_text(), cap, freq, path_text()));
  endtask

  task automatic check_fraction(input string name, input real fraction);
    real best, power;
    best = 0.0;
    for (int i = 0; i < PATH_LENGTH; i++)
      if (table_power(i) > best) best = table_power(i);
    power = table_power(path_index(lock_cap, lock_freq));
    report(name, locked && power >= fraction * best,
           $sformatf("%s at %.1f%% of the best code;%s", lock_text(), 100.0 * power / best,
                     path_text()));
  endtask

  task automatic set_light(input real lux, input bit ratio_2x);
    model.lux = lux;
    RSEL      = ratio_2x;
  endtask

  bit pd_dump_low, pd_held, pd_in_count;

  // PD for 200 us in the settle after the step to (1,0), and for 500 us inside the count at (3,0)
  task automatic pd_pulses();
    wait (C_EN == 7'b000_0001);
    #1_000_000;
    PD = 1'b1;
    #200_000;
    pd_dump_low = !model_dump;
    pd_held     = BUSY && C_EN == 7'b000_0001;
    PD = 1'b0;
    wait (C_EN == 7'b000_0111);
    wait (dut.state == dut.COUNT);
    #50_000;
    pd_in_count = dut.state == dut.COUNT;
    PD = 1'b1;
    #500_000;
    pd_dump_low = pd_dump_low && !model_dump;
    pd_held     = pd_held && BUSY && C_EN == 7'b000_0111;
    PD = 1'b0;
  endtask

  initial begin : watchdog
    repeat (RUN_CYCLES) @(posedge CLK);
    $display("watchdog: no end after %0d clock cycles", RUN_CYCLES);
    $finish;
  end

  // Cases

  int  reference_cap, reference_freq;
  int  second_cap, second_freq;
  int  ref300_cap, ref300_freq, ref150_cap, ref150_freq, ref600_cap, ref600_freq;
  real second_power, ref300_power, ref150_power, ref600_power;
  bit restarted;

  initial begin
    last_busy = 1'b0;

    // DR1: 600 lux (2x) has its optimum at f >= 2
    set_light(600.0, 1'b1);
    reset_pulse();
    wait_lock();
    ref600_cap   = lock_cap;
    ref600_freq  = lock_freq;
    ref600_power = lock_visit_power();
    check_best("dr1_600lux_best");
    report("dr1_600lux_frequency", locked && lock_freq >= 2 && visit_freq[best_visit()] >= 2,
           $sformatf("best count at (%0d,%0d), %s", visit_cap[best_visit()],
                     visit_freq[best_visit()], lock_text()));
    report("dr1_600lux_cf_rising", cf_rising(1.39) && cf_rising(1.34) && on_path(),
           {"C*f rises at ratios 1.39 and 1.34 along", path_text()});

    // DR10: a second search at 150 lux right after the 600 lux lock. The optimum is flat to
    // within the resolution of a count, so the two searches must agree in power, not in code.
    set_light(150.0, 1'b0);
    trigger_pulse();
    wait_lock();
    second_cap   = lock_cap;
    second_freq  = lock_freq;
    second_power = lock_visit_power();
    check_best("dr10_600_then_150_best");
    report("dr10_600_then_150_steps_on", visits > 1 && visit_cap[0] == 0 && visit_freq[0] == 0,
           {"the first count at (0,0) steps on;", path_text()});
    reset_pulse();
    wait_lock();
    ref150_cap   = lock_cap;
    ref150_freq  = lock_freq;
    ref150_power = lock_visit_power();
    report("dr10_600_then_150_same_point", agree(second_power, ref150_power),
           $sformatf("after 600 lux (%0d,%0d) %.2f uW, from reset (%0d,%0d) %.2f uW",
                     second_cap, second_freq, second_power * 1e6,
                     ref150_cap, ref150_freq, ref150_power * 1e6));

    // DR10: and back to 600 lux
    set_light(600.0, 1'b1);
    trigger_pulse();
    wait_lock();
    check_best("dr10_150_then_600_best");
    report("dr10_150_then_600_steps_on", visits > 1 && visit_cap[0] == 0 && visit_freq[0] == 0,
           {"the first count at (0,0) steps on;", path_text()});
    report("dr10_150_then_600_same_point", agree(lock_visit_power(), ref600_power),
           $sformatf("after 150 lux (%0d,%0d) %.2f uW, from reset (%0d,%0d) %.2f uW",
                     lock_cap, lock_freq, lock_visit_power() * 1e6,
                     ref600_cap, ref600_freq, ref600_power * 1e6));

    // Reference at 300 lux for the PD and restart cases
    set_light(300.0, 1'b0);
    reset_pulse();
    wait_lock();
    ref300_cap   = lock_cap;
    ref300_freq  = lock_freq;
    ref300_power = lock_visit_power();
    check_best("search_300lux_best");

    // DR9: PD during a settle and during a count, around the model. The optimum is flat to
    // within the resolution of a count, so this run must agree with the reference in power.
    reset_pulse();
    pd_pulses();
    wait_lock();
    check_best("dr9_pd_model_best");
    report("dr9_pd_model_same_point", locked && agree(lock_visit_power(), ref300_power),
           $sformatf("with PD (%0d,%0d) %.2f uW, without (%0d,%0d) %.2f uW", lock_cap, lock_freq,
                     lock_visit_power() * 1e6, ref300_cap, ref300_freq, ref300_power * 1e6));
    report("dr9_pd_model_hold", pd_dump_low && pd_held && pd_in_count,
           "DUMP low, BUSY high and the code held during both PD pulses, the second within a count");

    // DR10: TRIG in the middle of a search restarts it
    reset_pulse();
    wait (C_EN == 7'b000_0111);
    #500_000;
    trigger_pulse();
    restarted = cap_of(C_EN) == 0 && F_SEL == 0 && BUSY;
    wait_lock();
    report("dr10_trig_restart", restarted && locked && agree(lock_visit_power(), ref300_power),
           $sformatf("back to (0,0) at once, then %s at %.2f uW; without the restart (%0d,%0d) %.2f uW",
                     lock_text(), lock_visit_power() * 1e6, ref300_cap, ref300_freq,
                     ref300_power * 1e6));

    // Dim light, every count saturated
    set_light(40.0, 1'b0);
    trigger_pulse();
    wait_lock();
    report("dim_all_saturated", locked && lock_cap == 7 && lock_freq == 0 && visits == 8,
           {lock_text(), ";", path_text()});

    // Dim light, the first counts saturated and later ones valid. With the model's tt block
    // figures, (0,0) and (1,0) saturate at 100 lux and (2,0) is valid; at 85 lux all do.
    set_light(100.0, 1'b0);
    trigger_pulse();
    wait_lock();
    check_best("dim_first_saturated_best");
    report("dim_first_saturated_steps",
           visit_power[0] == 0.0 && lock_visit_power() > 0.0,
           {"first count saturated, ", lock_text(), ";", path_text()});

    // Table-driven cases
    use_table = 1'b1;

    // DR9: PD during a settle and during a count, against the same table without PD
    for (int i = 0; i < PATH_LENGTH; i++) begin
      table_tr[i]          = 150e-6 * (1.0 + 0.01 * (i - 8) * (i - 8));
      table_dump_length[i] = 4e-6;
    end
    trigger_pulse();
    wait_lock();
    reference_cap  = lock_cap;
    reference_freq = lock_freq;
    trigger_pulse();
    pd_pulses();
    wait_lock();
    report("dr9_pd_same_lock", locked && lock_cap == reference_cap && lock_freq == reference_freq,
           $sformatf("with PD (%0d,%0d), without (%0d,%0d);%s", lock_cap, lock_freq,
                     reference_cap, reference_freq, path_text()));
    report("dr9_pd_hold", pd_held && pd_in_count,
           "BUSY high and the code held during both PD pulses, the second within a count");

    // DR3: every T_R a whole number of periods with one-period dither, constant dumps
    for (int i = 0; i < PATH_LENGTH; i++) begin
      table_tr[i]          = 120e-6 * (1.0 + 0.004 * (i - 14) * (i - 14));
      table_dump_length[i] = 4e-6;
    end
    table_dither = 1'b1;
    trigger_pulse();
    wait_lock();
    check_fraction("dr3_dither", 0.97);
    table_dither = 1'b0;

    // Equal T_R, the power in the dump length
    for (int i = 0; i < PATH_LENGTH; i++) begin
      table_tr[i]          = i < 2 ? 250e-6 - 25e-6 * i : (i < 9 ? 200e-6 : 260e-6);
      table_dump_length[i] = 4e-6;
    end
    table_dump_length[3] = 4.2e-6;
    table_dump_length[4] = 4.4e-6;
    table_dump_length[5] = 4.6e-6;
    table_dump_length[6] = 4.4e-6;
    table_dump_length[7] = 4.2e-6;
    table_dump_length[8] = 3.6e-6;
    trigger_pulse();
    wait_lock();
    check_code("equal_tr_dump_time", 5, 0);

    // The band carries the search two codes past the maximum
    for (int i = 0; i < PATH_LENGTH; i++) begin
      table_tr[i]          = i <= 3 ? 240e-6 - 30e-6 * i : 150e-6 + 2.5e-6 * (i - 3) * (i - 3);
      table_dump_length[i] = 4e-6;
    end
    trigger_pulse();
    wait_lock();
    check_code("past_maximum", 3, 0);
    report("past_maximum_went_past", visits >= 7, {"two codes past the maximum:", path_text()});

    // At the top, (5,7) best with (6,7) and (7,7) within the band
    for (int i = 0; i < PATH_LENGTH; i++) begin
      table_tr[i]          = 250e-6 - 5e-6 * i;
      table_dump_length[i] = 4e-6;
    end
    table_tr[27] = table_tr[26] + 0.5e-6;
    table_tr[28] = table_tr[26] + 1.0e-6;
    trigger_pulse();
    wait_lock();
    check_code("top_returns_to_best", 5, 7);

    // Power rising all the way locks at (7,7)
    table_tr[27] = table_tr[26] - 10e-6;
    table_tr[28] = table_tr[26] - 20e-6;
    trigger_pulse();
    wait_lock();
    check_code("top_locks", 7, 7);

    $display("failures = %0d", failures);
    $display("ag_search_tb complete");
    $finish;
  end

endmodule
