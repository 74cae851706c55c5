// Real-number model of the harvester around ag_search: bench cell, converter, Cbuff, comparator
// and load. The converter moves charge packet by packet at the oscillator's own edges, whose
// phase is free against CLK. Its figures (oscillator table, bank capacitance, switch
// resistances, thresholds, drive and comparator currents) are read at time 0 from a file that
// the model bench writes from block simulations of one corner; without one the model runs on
// the nominal values below.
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

  // Bench side
  localparam real C_IN         = 10e-9;
  localparam real C_BUFF       = 2e-9;
  localparam real I_LOAD       = 100e-6;

  // The longest step bounds the Euler step of the cell and the delay from PD to DUMP low
  localparam real STEP_MAX     = 2e-6;
  localparam real EPSILON      = 2e-12;

  // Block figures. Until read_parameters replaces them they hold the model bench's block runs
  // at tt (schematic), rounded, which is the environment of the logic bench.
  real f_osc[0:7]  = '{129.5e3, 178.5e3, 246.3e3, 340.0e3, 477.9e3, 670.5e3, 935.2e3, 1305.2e3};
  real c_unit      = 18.2e-12;  // one unit of a bank, from the stage's slow-switching limit
  real c_plate     = 120e-15;   // Metal5 plate of one unit
  real r_unit      = 1520.0;    // unit switch
  real r_charge    = 820.0;     // phase 1, cell to ground through one bank
  real r_stack     = 1650.0;    // phase 2 in 3x, cell through both banks to VSC
  real r_parallel  = 1480.0;    // phase 2 in 2x, cell through one bank to VSC
  real v_high      = 2.607;     // comparator trip on the way up
  real v_low       = 2.389;     // and on the way down
  real e_drive     = 1.77e-12;  // gate drive from VSC a switching period
  real i_comp      = 0.128e-6;  // comparator from VSC

  real lux = 300.0;

  // A held cell voltage (+vpv_hold=V) stands for a stiff source in place of the bench cell,
  // as in the eff bench; energy_cell then counts what the converter draws from it.
  bit  hold_pv = 1'b0;
  real v_hold;

  real v_pv, v_sc, v_bank1, v_bank2, v_diode;
  real t_now, t_edge, t_rise, step;
  longint step_ps;
  logic phase2, rise_pending;
  int seed;

  // Observables for the benches
  real energy_load, energy_cell, v_sc_max;
  longint periods;

  // Codes as the converter takes them at its last phase edge
  int  units;
  real c_bank, half_period;

  // "name value" lines; an unknown, repeated or missing name stops the run
  task automatic read_parameters(input string path);
    int          file, index;
    string       name;
    real         value;
    logic [17:0] seen;
    string       names[18] = '{"c_unit", "c_plate", "r_unit", "r_charge", "r_stack", "r_parallel",
                               "v_high", "v_low", "e_drive", "i_comp",
                               "f0", "f1", "f2", "f3", "f4", "f5", "f6", "f7"};
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ag_model: cannot open %s", path);
      $finish(1);
    end
    seen = '0;
    while ($fscanf(file, "%s %f\n", name, value) == 2) begin
      index = -1;
      for (int k = 0; k < 18; k++)
        if (name == names[k]) index = k;
      if (index < 0 || seen[index]) begin
        $display("ag_model: unknown or repeated parameter '%s' in %s", name, path);
        $finish(1);
      end
      seen[index] = 1'b1;
      case (index)
        0:       c_unit     = value;
        1:       c_plate    = value;
        2:       r_unit     = value;
        3:       r_charge   = value;
        4:       r_stack    = value;
        5:       r_parallel = value;
        6:       v_high     = value;
        7:       v_low      = value;
        8:       e_drive    = value;
        9:       i_comp     = value;
        default: f_osc[index - 10] = value;
      endcase
    end
    $fclose(file);
    if (!(&seen)) begin
      $display("ag_model: %s misses some of the 18 parameters", path);
      $finish(1);
    end
  endtask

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

  // One fixed unit plus the switched ones. Before the search leaves reset its outputs are
  // unknown, and the converter is taken to run at code 0.
  task read_codes();
    units       = $countones(C_EN);
    c_bank      = (units + 1) * c_unit;
    half_period = 0.5 / f_osc[$isunknown(F_SEL) ? 3'd0 : F_SEL];
  endtask

  // Unit switches seen from a bank's terminals: a share c/(c+1) of its charge passes c
  // switches in parallel
  function real r_bank();
    return r_unit * units / ((units + 1.0) * (units + 1.0));
  endfunction

  // Continuous part: cell into CIN, comparator and load out of Cbuff
  task advance(input real dt);
    real i_cell;
    i_cell       = hold_pv ? 0.0 : cell_current(v_pv);
    energy_cell += v_pv * i_cell * dt;
    v_pv        += i_cell * dt / C_IN;
    v_sc        -= i_comp * dt / C_BUFF;
    if (DUMP) begin
      energy_load += I_LOAD * v_sc * dt;
      v_sc        -= I_LOAD * dt / C_BUFF;
    end
  endtask

  // Phase 1: both banks charge to VPV in parallel, each through its own two switches
  task start_phase1();
    real settle, q1, q2;
    settle   = 1.0 - $exp(-half_period / ((r_charge + r_bank()) * c_bank));
    q1       = c_bank * (v_pv - v_bank1) * settle;
    q2       = c_bank * (v_pv - v_bank2) * settle;
    v_bank1 += q1 / c_bank;
    v_bank2 += q2 / c_bank;
    v_pv    -= (q1 + q2) / C_IN;
  endtask

  // Phase 2: the banks stack on VPV (3x in series, 2x in parallel) and move a packet
  //   q = C_loop * (n VPV - VSC) * (1 - exp(-T/2 / (R C_loop)))
  // into Cbuff, where C_loop is CIN, the stack and Cbuff in series. DUMP rises part-way
  // through the packet that crosses the upper trip.
  task start_phase2();
    real c_stack, c_loop, drive, tau, q_final, q, needed;
    if (RSEL) begin
      c_stack = 2.0 * c_bank;
      drive   = v_pv + (v_bank1 + v_bank2) / 2.0 - v_sc;
      tau     = (r_parallel + r_bank()) / 2.0;
    end else begin
      c_stack = c_bank / 2.0;
      drive   = v_pv + v_bank1 + v_bank2 - v_sc;
      tau     = r_stack + 2.0 * r_bank();
    end
    c_loop  = 1.0 / (1.0 / C_IN + 1.0 / c_stack + 1.0 / C_BUFF);
    tau     = tau * c_loop;
    q_final = c_loop * drive;
    q       = q_final * (1.0 - $exp(-half_period / tau));

    needed = (v_high - v_sc) * C_BUFF;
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
    v_sc += q / C_BUFF;
    plates();
    v_sc -= e_drive / v_sc / C_BUFF;
    periods++;
  endtask

  // Metal5 plates, once a period. The plate of the fixed unit and of a selected one swings VPV
  // from the cell on bank 1, and on bank 2 moves between VSC and VPV, carrying charge from
  // Cbuff back to CIN. A parked unit follows its bank's common node: bank 1's swings VPV in 3x
  // and VSC - VPV in 2x, bank 2's swings VPV.
  task plates();
    real from_cell, returned;
    from_cell = c_plate * v_pv * (units + 1 + (7 - units) * (RSEL ? 1.0 : 2.0));
    returned  = c_plate * (v_sc - v_pv) * (units + 1 + (RSEL ? 7 - units : 0));
    v_pv     += (returned - from_cell) / C_IN;
    v_sc     -= returned / C_BUFF;
  endtask

  initial begin
    string path;
    if ($value$plusargs("model_parameters=%s", path))
      read_parameters(path);
    hold_pv = $value$plusargs("vpv_hold=%f", v_hold);

    seed         = SEED;
    v_pv         = hold_pv ? v_hold : 1.2;
    v_diode      = 1.2;
    v_sc         = 2.5;
    v_bank1      = 1.2;
    v_bank2      = 1.2;
    energy_load  = 0.0;
    energy_cell  = 0.0;
    v_sc_max     = 0.0;
    periods      = 0;
    DUMP         = 1'b0;
    phase2       = 1'b0;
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
      if (DUMP && (v_sc - v_low) * C_BUFF / I_LOAD < step)
        step = (v_sc - v_low) * C_BUFF / I_LOAD;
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
          if (hold_pv) begin
            energy_cell += v_hold * (v_hold - v_pv) * C_IN;
            v_pv         = v_hold;
          end
          t_edge = t_now + half_period;
        end
        if (DUMP && v_sc <= v_low + 1e-9)
          DUMP = 1'b0;
        if (!DUMP && !rise_pending && v_sc >= v_high)
          DUMP = 1'b1;
      end
      if (v_sc > v_sc_max)
        v_sc_max = v_sc;
    end
  end

endmodule
