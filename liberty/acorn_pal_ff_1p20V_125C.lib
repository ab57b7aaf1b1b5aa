/* acorn-chain PAL cells, corner ff_1p20V_125C: written by signoff/sim/liberty.py from our own
   ngspice runs (mos_ff, 125 C, 1.2 V sine power clocks, the extracted cells).
   Do not edit: regenerate (make liberty).
   netlists: build/pex/pal_buf_p0/pal_buf_p0.pex.spice, build/pex/pal_buf_p1/pal_buf_p1.pex.spice
   bench (signoff/sim/charbench.py): source -> PRE -> DRV -> the cell -> fanout stages (the
   first drives one more stage); every stage a real library stage. Loads (index_2, fF):
   fanout 1, 2, 4 x the A pin capacitance, and fanout 1 + grounded C up to max_capacitance.
   200 steps a period, 2.5 periods dropped, pattern 1100; searches at 100 steps on 11101000.
   Rows: delays and power at 5, 10, 14, 20, 30, 50, 70, 100 MHz, setup/hold at 1, 3, 10, 30, 100 MHz;
   below the slowest row a timer extrapolates (a slow clock's rise delay is ill-defined).
   Clocks: a PAL power clock is a 1.2 V sine; in STA it is a square clock of the same period
   whose edges are the sine's 50 % crossings (PCB half a period after PC), with the sine's
   10-90 % time as its transition (set_clock_transition 0.29517 / f): the tables need it.
   Thresholds: rising edges at 50 %; a falling PAL output is timed at 70 % of the peak
   (output_threshold_pct_fall): below about half the peak it hangs on a plateau until the
   clamp empties it, so its 50 % crossing is ill-defined. Falling-clock delays are from the
   clock's 50 % crossing, so cell_fall is negative: the output passes 70 % before its clock
   passes 50 % (about -0.066 periods).
   Transitions: 10-90 % equivalents of a waveform that follows the sine: rise 2 x (50->90 %),
   fall 3.5957 x (90->70 %) (exact for the clock itself).
   Setup (setup_rising) and hold (hold_falling) come from the arrival window: the input
   shifted later / earlier until the cell or its fanout drops below the margin bound
   (100 mV winner - loser from half rise to peak): STA slack = that shift.
   Power: internal_power on the own clock pin is the net energy a cycle from the own clock
   at fanout 1 (fJ); F/FB carry the extra energy of a larger load per output transition;
   leakage_power is the static power with the clocks stopped. The internal power already
   holds the leakage of a running cell. OpenSTA's switching power (C V^2 / 2 per output
   transition) is not spent by a PAL output: its clock takes the charge back.
   Pin capacitances: input charge / peak, the largest over the table (slow and hot, mostly
   leakage); the own clock's fall capacitance is the charge it gets back (0 where none).
   Supplies: PC and PCB are the real supplies (clock pins here); VDD ties only the clamp
   PMOS wells (junction leakage), VSS the NMOS bulks and clamps. */
library (acorn_pal_ff_1p20V_125C) {
  comment : "acorn-chain PAL cells (pass-transistor adiabatic logic), power-clocked by PC/PCB";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 70;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_fanout_load : 1;
  default_max_transition : 59.27741;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (ff_1p20V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.2;
  }
  default_operating_conditions : ff_1p20V_125C;
  lu_table_template (pal_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
    index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
  }
  lu_table_template (pal_window) {
    variable_1 : related_pin_transition;
    index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
  }
  power_lut_template (pal_energy_clock) {
    variable_1 : input_transition_time;
    index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
  }
  power_lut_template (pal_energy_load) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
    index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
  }
  cell (pal_buf_p0) {
    area : 97.9776;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "PC";
      value : 5859.460260;
    }
    leakage_power () {
      when : "!PC";
      value : 24.491700;
    }
    ff (IQ, IQN) {
      clocked_on : "PC";
      next_state : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 6.8781;
      max_transition : 59.27741;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("1.16052, 2.00780, 6.15592, -0.14871, -0.33887");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-3.04489, -10.33721, -12.38162, -20.63584, -62.09795");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 6.8467;
      max_transition : 59.27741;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("1.15954, 2.00668, 6.15416, -0.15236, -0.34495");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-3.04490, -10.33630, -12.38155, -20.63682, -62.09399");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 114.0101;
      rise_capacitance : 114.0101;
      fall_capacitance : 94.7608;
      rise_capacitance_range (17.7283, 114.0101);
      fall_capacitance_range (11.8824, 94.7608);
      min_period : 10.0000;
      max_transition : 59.03345;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (pal_energy_clock) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          values ("3.02503, 2.93751, 2.94369, 3.16341, 3.59125, 4.24679, 5.21247, 8.93158");
        }
        fall_power (pal_energy_clock) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          values ("0.00000, 0.00000, 0.00000, 0.00000, 0.00000, 0.00000, 0.00000, 0.00000");
        }
      }
    }
    pin (PCB) {
      direction : input;
      clock : true;
      capacitance : 2.5052;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (F) {
      direction : output;
      function : "IQ";
      max_capacitance : 86.8781;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "0.09614, 0.14576, 0.24170, 1.48501", \
            "0.09254, 0.14048, 0.23547, 1.62724", \
            "0.09280, 0.13822, 0.22864, 1.77059", \
            "0.09736, 0.14107, 0.22562, 1.97068", \
            "0.10462, 0.14904, 0.23342, 2.08664", \
            "0.11464, 0.16093, 0.24812, 2.14565", \
            "0.12745, 0.17651, 0.26851, 2.16758", \
            "0.16440, 0.22120, 0.32791, 2.18089" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "3.06268, 3.15402, 3.28755, 3.66427", \
            "4.27119, 4.34488, 4.47398, 3.75205", \
            "5.90870, 5.95669, 6.07011, 4.75697", \
            "9.82571, 9.85303, 9.91361, 7.85833", \
            "14.74584, 14.77296, 14.82712, 12.39109", \
            "21.07050, 21.09798, 21.15768, 18.58826", \
            "29.50364, 29.53550, 29.59880, 27.03731", \
            "59.02997, 59.06513, 59.14363, 56.80832" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "-0.57632, -0.53229, -0.45414, 0.22613", \
            "-0.85757, -0.81506, -0.73939, -0.03141", \
            "-1.23519, -1.19706, -1.12789, -0.40060", \
            "-2.12387, -2.09996, -2.05384, -1.25019", \
            "-3.24320, -3.24261, -3.23307, -2.31800", \
            "-4.68645, -4.71198, -4.75111, -3.70665", \
            "-6.60292, -6.66235, -6.76629, -5.57536", \
            "-13.32740, -13.52228, -13.86186, -12.20221" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "2.98389, 2.98695, 2.97545, 5.47475", \
            "4.23388, 4.22474, 4.18816, 5.48523", \
            "5.89853, 5.86523, 5.79196, 6.92469", \
            "9.76345, 9.66859, 9.49721, 10.74226", \
            "14.58883, 14.43790, 14.15797, 15.61553", \
            "20.79867, 20.56297, 20.12475, 21.88356", \
            "29.06948, 28.71241, 28.03986, 30.23317", \
            "57.96243, 57.12396, 55.61287, 59.27724" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "0.00000, 1.21029, 3.87607, 32.03337", \
            "0.00000, 1.17377, 3.71970, 26.54530", \
            "0.00000, 1.17592, 3.68683, 21.62402", \
            "0.00000, 1.26408, 3.89664, 16.06693", \
            "0.00000, 1.43084, 4.35307, 13.10035", \
            "0.00000, 1.67662, 5.04661, 11.26094", \
            "0.00000, 2.02607, 6.04734, 10.01525", \
            "0.00000, 3.30933, 9.74434, 8.49914" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "0.00000, 1.21029, 3.87607, 32.03337", \
            "0.00000, 1.17377, 3.71970, 26.54530", \
            "0.00000, 1.17592, 3.68683, 21.62402", \
            "0.00000, 1.26408, 3.89664, 16.06693", \
            "0.00000, 1.43084, 4.35307, 13.10035", \
            "0.00000, 1.67662, 5.04661, 11.26094", \
            "0.00000, 2.02607, 6.04734, 10.01525", \
            "0.00000, 3.30933, 9.74434, 8.49914" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 86.8781;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "0.09642, 0.14682, 0.24452, 1.48563", \
            "0.09285, 0.14153, 0.23831, 1.62785", \
            "0.09312, 0.13932, 0.23149, 1.77114", \
            "0.09773, 0.14224, 0.22850, 1.97124", \
            "0.10507, 0.15036, 0.23647, 2.08724", \
            "0.11512, 0.16240, 0.25145, 2.14628", \
            "0.12805, 0.17816, 0.27191, 2.16841", \
            "0.16528, 0.22334, 0.33215, 2.18262" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "3.06376, 3.15541, 3.28941, 3.66759", \
            "4.27192, 4.34620, 4.47504, 3.75259", \
            "5.90904, 5.95717, 6.07051, 4.75712", \
            "9.82678, 9.85300, 9.91359, 7.85603", \
            "14.74558, 14.77311, 14.82723, 12.39060", \
            "21.07104, 21.10168, 21.15588, 18.58822", \
            "29.50348, 29.53593, 29.59725, 27.03304", \
            "59.01968, 59.05979, 59.14357, 56.81135" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "-0.57597, -0.53148, -0.45264, 0.22662", \
            "-0.85722, -0.81424, -0.73786, -0.03097", \
            "-1.23482, -1.19620, -1.12629, -0.40021", \
            "-2.12349, -2.09906, -2.05213, -1.24984", \
            "-3.24282, -3.24172, -3.23132, -2.31763", \
            "-4.68620, -4.71143, -4.74977, -3.70626", \
            "-6.60274, -6.66192, -6.76466, -5.57495", \
            "-13.32731, -13.52216, -13.85885, -12.20175" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "2.98387, 2.98662, 2.97361, 5.48098", \
            "4.23385, 4.22427, 4.18623, 5.48582", \
            "5.89845, 5.86480, 5.79020, 6.92493", \
            "9.76336, 9.66798, 9.49586, 10.74237", \
            "14.58854, 14.43693, 14.15678, 15.61562", \
            "20.79818, 20.56164, 20.12440, 21.88372", \
            "29.06872, 28.71071, 28.04073, 30.23334", \
            "57.96152, 57.12127, 55.61879, 59.27741" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "0.00000, 1.21029, 3.87607, 32.03337", \
            "0.00000, 1.17377, 3.71970, 26.54530", \
            "0.00000, 1.17592, 3.68683, 21.62402", \
            "0.00000, 1.26408, 3.89664, 16.06693", \
            "0.00000, 1.43084, 4.35307, 13.10035", \
            "0.00000, 1.67662, 5.04661, 11.26094", \
            "0.00000, 2.02607, 6.04734, 10.01525", \
            "0.00000, 3.30933, 9.74434, 8.49914" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "0.00000, 1.21029, 3.87607, 32.03337", \
            "0.00000, 1.17377, 3.71970, 26.54530", \
            "0.00000, 1.17592, 3.68683, 21.62402", \
            "0.00000, 1.26408, 3.89664, 16.06693", \
            "0.00000, 1.43084, 4.35307, 13.10035", \
            "0.00000, 1.67662, 5.04661, 11.26094", \
            "0.00000, 2.02607, 6.04734, 10.01525", \
            "0.00000, 3.30933, 9.74434, 8.49914" \
          );
        }
      }
    }
  }
  cell (pal_buf_p1) {
    area : 97.9776;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "PCB";
      value : 5859.460260;
    }
    leakage_power () {
      when : "!PCB";
      value : 24.491700;
    }
    ff (IQ, IQN) {
      clocked_on : "PCB";
      next_state : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 6.8496;
      max_transition : 59.27724;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("1.15959, 2.00576, 6.15437, -0.15262, -0.34562");
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-3.04426, -10.33630, -12.38160, -20.63676, -62.10351");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 6.8781;
      max_transition : 59.27724;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("1.16043, 2.00779, 6.15589, -0.14972, -0.33679");
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-3.04558, -10.33714, -12.38143, -20.63567, -62.09494");
        }
      }
    }
    pin (PCB) {
      direction : input;
      clock : true;
      capacitance : 114.0101;
      rise_capacitance : 114.0101;
      fall_capacitance : 94.7609;
      rise_capacitance_range (17.7283, 114.0101);
      fall_capacitance_range (11.8817, 94.7609);
      min_period : 10.0000;
      max_transition : 59.03345;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (pal_energy_clock) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          values ("3.02502, 2.93750, 2.94757, 3.16669, 3.59367, 4.24828, 5.21312, 8.93207");
        }
        fall_power (pal_energy_clock) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          values ("0.00000, 0.00000, 0.00000, 0.00000, 0.00000, 0.00000, 0.00000, 0.00000");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 2.5052;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (F) {
      direction : output;
      function : "IQ";
      max_capacitance : 86.8781;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "0.09642, 0.14682, 0.24452, 1.48563", \
            "0.09285, 0.14157, 0.23831, 1.62785", \
            "0.09306, 0.13929, 0.23138, 1.77104", \
            "0.09768, 0.14214, 0.22826, 1.97137", \
            "0.10499, 0.15021, 0.23624, 2.08721", \
            "0.11498, 0.16215, 0.25116, 2.14631", \
            "0.12796, 0.17794, 0.27157, 2.16818", \
            "0.16531, 0.22345, 0.33202, 2.18262" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "3.06376, 3.15541, 3.28940, 3.66759", \
            "4.27192, 4.34620, 4.47504, 3.75259", \
            "5.90904, 5.95717, 6.07098, 4.75703", \
            "9.82691, 9.85275, 9.91181, 7.85584", \
            "14.74624, 14.77317, 14.82715, 12.39019", \
            "21.07103, 21.10168, 21.15950, 18.58769", \
            "29.50343, 29.53823, 29.59725, 27.03452", \
            "59.02025, 59.06105, 59.14575, 56.80901" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "-0.57597, -0.53148, -0.45264, 0.22662", \
            "-0.85722, -0.81424, -0.73786, -0.03097", \
            "-1.23508, -1.19645, -1.12650, -0.40036", \
            "-2.12371, -2.09927, -2.05230, -1.24998", \
            "-3.24294, -3.24181, -3.23141, -2.31778", \
            "-4.68620, -4.71143, -4.74977, -3.70642", \
            "-6.60274, -6.66192, -6.76466, -5.57511", \
            "-13.32729, -13.52217, -13.85885, -12.20195" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "2.98387, 2.98662, 2.97361, 5.48098", \
            "4.23385, 4.22427, 4.18622, 5.48582", \
            "5.89827, 5.86465, 5.79014, 6.92462", \
            "9.76335, 9.66806, 9.49585, 10.74211", \
            "14.58854, 14.43693, 14.15678, 15.61536", \
            "20.79818, 20.56164, 20.12440, 21.88343", \
            "29.06872, 28.71072, 28.04073, 30.23305", \
            "57.96158, 57.12125, 55.61878, 59.27711" \
          );
        }
      }
      internal_power () {
        related_pin : "PCB";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "0.00000, 1.21030, 3.87610, 32.03338", \
            "0.00000, 1.17378, 3.71977, 26.54531", \
            "0.00000, 1.17574, 3.68644, 21.62399", \
            "0.00000, 1.26390, 3.89637, 16.06719", \
            "0.00000, 1.43072, 4.35290, 13.10104", \
            "0.00000, 1.67664, 5.04678, 11.26202", \
            "0.00000, 2.02619, 6.04815, 10.01658", \
            "0.00000, 3.30971, 9.74470, 8.50067" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "0.00000, 1.21030, 3.87610, 32.03338", \
            "0.00000, 1.17378, 3.71977, 26.54531", \
            "0.00000, 1.17574, 3.68644, 21.62399", \
            "0.00000, 1.26390, 3.89637, 16.06719", \
            "0.00000, 1.43072, 4.35290, 13.10104", \
            "0.00000, 1.67664, 5.04678, 11.26202", \
            "0.00000, 2.02619, 6.04815, 10.01658", \
            "0.00000, 3.30971, 9.74470, 8.50067" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 86.8781;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "0.09614, 0.14576, 0.24170, 1.48501", \
            "0.09254, 0.14048, 0.23547, 1.62724", \
            "0.09280, 0.13822, 0.22864, 1.77059", \
            "0.09736, 0.14107, 0.22562, 1.97068", \
            "0.10462, 0.14904, 0.23342, 2.08664", \
            "0.11464, 0.16093, 0.24812, 2.14565", \
            "0.12745, 0.17651, 0.26854, 2.16758", \
            "0.16440, 0.22120, 0.32791, 2.18089" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "3.06268, 3.15402, 3.28755, 3.66427", \
            "4.27119, 4.34488, 4.47398, 3.75205", \
            "5.90869, 5.95669, 6.07011, 4.75697", \
            "9.82657, 9.85325, 9.91361, 7.85833", \
            "14.74602, 14.77291, 14.82775, 12.38994", \
            "21.07050, 21.10109, 21.15762, 18.58724", \
            "29.50366, 29.53547, 29.59880, 27.03410", \
            "59.02841, 59.06093, 59.14708, 56.80795" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "-0.57632, -0.53229, -0.45414, 0.22613", \
            "-0.85757, -0.81506, -0.73939, -0.03141", \
            "-1.23519, -1.19706, -1.12789, -0.40060", \
            "-2.12387, -2.09996, -2.05384, -1.25019", \
            "-3.24320, -3.24261, -3.23307, -2.31800", \
            "-4.68645, -4.71198, -4.75111, -3.70665", \
            "-6.60292, -6.66235, -6.76601, -5.57536", \
            "-13.32740, -13.52228, -13.86188, -12.20221" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "2.98389, 2.98695, 2.97545, 5.47475", \
            "4.23388, 4.22474, 4.18816, 5.48523", \
            "5.89853, 5.86523, 5.79196, 6.92469", \
            "9.76345, 9.66859, 9.49721, 10.74226", \
            "14.58883, 14.43790, 14.15797, 15.61553", \
            "20.79867, 20.56297, 20.12475, 21.88356", \
            "29.06948, 28.71240, 28.03979, 30.23317", \
            "57.96242, 57.12396, 55.61277, 59.27724" \
          );
        }
      }
      internal_power () {
        related_pin : "PCB";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "0.00000, 1.21030, 3.87610, 32.03338", \
            "0.00000, 1.17378, 3.71977, 26.54531", \
            "0.00000, 1.17574, 3.68644, 21.62399", \
            "0.00000, 1.26390, 3.89637, 16.06719", \
            "0.00000, 1.43072, 4.35290, 13.10104", \
            "0.00000, 1.67664, 5.04678, 11.26202", \
            "0.00000, 2.02619, 6.04815, 10.01658", \
            "0.00000, 3.30971, 9.74470, 8.50067" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("6.87814, 13.75629, 27.51257, 86.87814");
          values ( \
            "0.00000, 1.21030, 3.87610, 32.03338", \
            "0.00000, 1.17378, 3.71977, 26.54531", \
            "0.00000, 1.17574, 3.68644, 21.62399", \
            "0.00000, 1.26390, 3.89637, 16.06719", \
            "0.00000, 1.43072, 4.35290, 13.10104", \
            "0.00000, 1.67664, 5.04678, 11.26202", \
            "0.00000, 2.02619, 6.04815, 10.01658", \
            "0.00000, 3.30971, 9.74470, 8.50067" \
          );
        }
      }
    }
  }
}
