// Model bench's runs at one light level: every code in turn (+mode=sweep), or one search (+mode=search)
`timescale 1ns / 1ps

module ag_model_tb;

  localparam int  PERIODS       = 8;
  localparam real SETTLE_NS     = 2.048e6;     // the search's 2^13 clocks
  localparam real COUNT_NS      = 30e6;        // longest wait for nine DUMP rises
  localparam int  SEARCH_CYCLES = 1_200_000;   // 300 ms of CLK

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       RSEL = 1'b0;
  logic [6:0] search_c_en, sweep_c_en = '0, C_EN;
  logic [2:0] search_f_sel, sweep_f_sel = '0, F_SEL;
  logic       BUSY, DUMP;
  bit         searching = 1'b0;

  assign C_EN  = searching ? search_c_en : sweep_c_en;
  assign F_SEL = searching ? search_f_sel : sweep_f_sel;

  always #125 CLK = ~CLK;

  ag_search search (
    .CLK(CLK), .RST_N(RST_N), .TRIG(1'b0), .PD(1'b0), .DUMP(DUMP),
    .C_EN(search_c_en), .F_SEL(search_f_sel), .BUSY(BUSY)
  );

  ag_model #(.SEED(7)) model (
    .C_EN(C_EN), .F_SEL(F_SEL), .RSEL(RSEL), .PD(1'b0), .DUMP(DUMP)
  );

  // DUMP rises and fall times, with the load's and the cell's energy at each rise
  real rise_time[$], rise_load[$], rise_cell[$], dump_high[$];
  int  rises = 0;

  always @(posedge DUMP) begin
    rises++;
    rise_time.push_back($realtime * 1e-9);
    rise_load.push_back(model.energy_load);
    rise_cell.push_back(model.energy_cell);
  end

  always @(negedge DUMP)
    if (rise_time.size() > 0)
      dump_high.push_back($realtime * 1e-9 - rise_time[rise_time.size() - 1]);

  task automatic clear_rises();
    rises = 0;
    rise_time.delete();
    rise_load.delete();
    rise_cell.delete();
    dump_high.delete();
  endtask

  // One code: settle as the search does, then eight whole DUMP periods. A code that gives
  // fewer within the wait is measured over the periods it gave, and one that gives none
  // delivers nothing.
  task automatic measure(input int cap, input int freq);
    real span, load_power, cell_power, tr, dump;
    int  count;
    sweep_c_en  = 7'((1 << cap) - 1);
    sweep_f_sel = 3'(freq);
    #(SETTLE_NS);
    clear_rises();
    model.v_sc_max = model.v_sc;
    fork
      wait (rises > PERIODS);
      #(COUNT_NS);
    join_any
    disable fork;
    count = rise_time.size() - 1;
    if (count >= 1) begin
      span  = rise_time[count] - rise_time[0];
      load_power = (rise_load[count] - rise_load[0]) / span;
      cell_power = (rise_cell[count] - rise_cell[0]) / span;
      tr    = span / count;
      dump  = 0.0;
      for (int i = 0; i < count; i++)
        dump += dump_high[i];
      dump = dump / count;
    end else begin
      count      = 0;
      load_power = 0.0;
      cell_power = 0.0;
      tr    = 0.0;
      dump  = 0.0;
    end
    $display("code %0d %0d power_uw %.5f cell_uw %.5f tr_us %.5f dump_us %.5f periods %0d vpv %.5f vsc_max %.5f",
             cap, freq, load_power * 1e6, cell_power * 1e6, tr * 1e6, dump * 1e6, count, model.v_pv,
             model.v_sc_max);
  endtask

  real lux;
  string mode;
  int cycles;

  initial begin
    if (!$value$plusargs("lux=%f", lux) || !$value$plusargs("mode=%s", mode)) begin
      $display("ag_model_tb: +lux and +mode are needed");
      $finish(1);
    end
    model.lux = lux;
    RSEL = $test$plusargs("ratio_2x");

    if (mode == "sweep") begin
      for (int freq = 0; freq < 8; freq++)
        for (int cap = 0; cap < 8; cap++)
          measure(cap, freq);
    end else if (mode == "search") begin
      searching = 1'b1;
      repeat (4) @(negedge CLK);
      model.v_sc_max = model.v_sc;
      RST_N = 1'b1;
      cycles = 0;
      repeat (8) @(posedge CLK);
      while (BUSY && cycles < SEARCH_CYCLES) begin
        @(posedge CLK);
        cycles++;
      end
      if (BUSY) begin
        $display("ag_model_tb: no lock after %0d clock cycles", SEARCH_CYCLES);
        $finish(1);
      end
      $display("lock %0d %0d vsc_max %.5f search_ms %.3f", $countones(C_EN), F_SEL,
               model.v_sc_max, cycles * 250e-6);
    end else begin
      $display("ag_model_tb: unknown mode %s", mode);
      $finish(1);
    end
    $display("ag_model_tb complete");
    $finish;
  end

endmodule
