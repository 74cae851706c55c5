// Real-number model of the harvester around ag_search: bench cell, converter, Cbuff, comparator, load
`timescale 1ns / 1ps

module ag_model #(
  parameter int SEED = 1
) (
  input  logic [6:0] C_EN,
  input  logic [2:0] F_SEL,
  input  logic       RSEL,
  input  logic       PD,
  output logic       DUMP
);

  // Bench cell
  localparam real I_PH_PER_LUX = 0.1e-6;
  localparam real N_VT         = 0.3102;
  localparam real I_SAT        = 119e-9;
  localparam real R_SERIES     = 2e3;
  localparam real R_SHUNT      = 20e6;

  // Converter
  localparam real C_UNIT       = 20e-12;
  localparam real PLATE        = 0.006;
  localparam real R_SWITCH     = 400.0;
  localparam real F_BASE       = 130e3;
  localparam real F_RATIO      = 1.39;
  localparam real GATE_ENERGY  = 1e-6 / 520e3;

  // Output side
  localparam real C_IN         = 10e-9;
  localparam real C_BUFF       = 2e-9;
  localparam real V_HIGH       = 2.6;
  localparam real V_LOW        = 2.4;
  localparam real I_LOAD       = 100e-6;

  // The longest step bounds the Euler step of the cell and the delay from PD to DUMP low
  localparam real STEP_MAX     = 2e-6;
  localparam real EPSILON      = 2e-12;

  real lux = 300.0;

  real v_pv, v_sc, v_bank1, v_bank2, v_diode;
  real t_now, t_edge, t_rise, step;
  longint step_ps;
  logic phase2, rise_pending;
  int seed;

  // Observables for the benches
  real energy_load, energy_cell;

  // Codes as the converter takes them at its last phase edge
  real c_bank, half_period;

  // Cell current. One Newton step on the diode voltage per time step is enough, because the
  // diode voltage moves far less than its thermal voltage within a step.
  function real cell_current(input real v);
    real diode, residual, slope;
    diode    = I_SAT * $exp(v_diode / N_VT);
    residual = I_PH_PER_LUX * lux - (diode - I_SAT) - v_diode / R_SHUNT - (v_diode - v) / R_SERIES;
    slope    = -diode / N_VT - 1.0 / R_SHUNT - 1.0 / R_SERIES;
    v_diode  = v_diode - residual / slope;
    return (v_diode - v) / R_SERIES;
  endfunction

  // One fixed unit plus the switched ones, and the nominal oscillator table
  task read_codes();
    c_bank      = ($countones(C_EN) + 1) * C_UNIT;
    half_period = 0.5 / (F_BASE * F_RATIO ** F_SEL);
  endtask

  // Continuous part: cell into CIN, load out of Cbuff
  task advance(input real dt);
    real i_cell;
    i_cell       = cell_current(v_pv);
    energy_cell += v_pv * i_cell * dt;
    v_pv        += i_cell * dt / C_IN;
    if (DUMP) begin
      energy_load += I_LOAD * v_sc * dt;
      v_sc        -= I_LOAD * dt / C_BUFF;
    end
  endtask

  // Phase 1: both banks charge to VPV in parallel through two switches each. The Metal5 plates
  // take their energy from CIN, as 1 + 4 plate swings of VPV in 3x and 1 + 1 in 2x.
  task start_phase1();
    real settle, q1, q2, plate_swing;
    settle      = 1.0 - $exp(-half_period / (2.0 * R_SWITCH * c_bank));
    q1          = c_bank * (v_pv - v_bank1) * settle;
    q2          = c_bank * (v_pv - v_bank2) * settle;
    v_bank1    += q1 / c_bank;
    v_bank2    += q2 / c_bank;
    plate_swing = RSEL ? 2.0 : 5.0;
    v_pv       -= (q1 + q2 + plate_swing * PLATE * c_bank * v_pv) / C_IN;
  endtask

  // Phase 2: the banks stack on VPV (3x in series through three switches, 2x in parallel) and
  // dump a packet into Cbuff. The packet settles with the loop's time constant, so DUMP rises
  // part-way through it. Gate drive is taken from Cbuff once a cycle.
  task start_phase2();
    real c_stack, c_loop, drive, tau, q_final, q, needed;
    c_stack = RSEL ? 2.0 * c_bank : c_bank / 2.0;
    drive   = RSEL ? v_pv + v_bank1 - v_sc : v_pv + v_bank1 + v_bank2 - v_sc;
    c_loop  = 1.0 / (1.0 / C_IN + 1.0 / c_stack + 1.0 / C_BUFF);
    tau     = (RSEL ? 1.0 : 3.0) * R_SWITCH * c_loop;
    q_final = c_loop * drive;
    q       = q_final * (1.0 - $exp(-half_period / tau));

    needed = (V_HIGH - v_sc) * C_BUFF;
    if (!DUMP && !rise_pending && q > needed) begin
      rise_pending = 1'b1;
      t_rise       = t_now + (needed > 0.0 ? -tau * $ln(1.0 - needed / q_final) : 0.0);
    end

    if (RSEL) begin
      v_bank1 -= q / (2.0 * c_bank);
      v_bank2 -= q / (2.0 * c_bank);
    end else begin
      v_bank1 -= q / c_bank;
      v_bank2 -= q / c_bank;
    end
    v_pv -= q / C_IN;
    v_sc += (q - GATE_ENERGY / v_sc) / C_BUFF;
  endtask

  initial begin
    seed        = SEED;
    v_pv        = 1.2;
    v_diode     = 1.2;
    v_sc        = 2.5;
    v_bank1     = 1.2;
    v_bank2     = 1.2;
    energy_load = 0.0;
    energy_cell = 0.0;
    DUMP        = 1'b0;
    phase2      = 1'b0;
    rise_pending = 1'b0;

    // Oscillator phase free against CLK
    read_codes();
    t_edge = ($unsigned($random(seed)) % 1000) * 1e-3 * half_period;

    // Time is kept in whole picoseconds, which Icarus runs faster than real delays and $realtime
    t_now = 0.0;
    forever begin
      step = STEP_MAX;
      if (!PD && t_edge - t_now < step)
        step = t_edge - t_now;
      if (rise_pending && t_rise - t_now < step)
        step = t_rise - t_now;
      if (DUMP && (v_sc - V_LOW) * C_BUFF / I_LOAD < step)
        step = (v_sc - V_LOW) * C_BUFF / I_LOAD;
      step_ps = step * 1e12;
      if (step_ps < 1)
        step_ps = 1;

      #(step_ps * 1ps);
      step   = step_ps * 1e-12;
      t_now += step;
      advance(step);

      // Power-down stops the oscillator, holds DUMP low and resets the comparator to VH
      if (PD) begin
        DUMP         = 1'b0;
        rise_pending = 1'b0;
        phase2       = 1'b0;
        t_edge       = t_now + half_period;
      end else begin
        if (rise_pending && t_now >= t_rise - EPSILON) begin
          rise_pending = 1'b0;
          DUMP         = 1'b1;
        end
        if (t_now >= t_edge - EPSILON) begin
          read_codes();
          phase2 = !phase2;
          if (phase2) start_phase2();
          else        start_phase1();
          t_edge = t_now + half_period;
        end
        if (DUMP && v_sc <= V_LOW + 1e-9)
          DUMP = 1'b0;
        if (!DUMP && !rise_pending && v_sc >= V_HIGH)
          DUMP = 1'b1;
      end
    end
  end

endmodule
