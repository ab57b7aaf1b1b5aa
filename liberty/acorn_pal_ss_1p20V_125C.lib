/* acorn-chain PAL cells, corner ss_1p20V_125C: written by signoff/sim/liberty.py from our own
   ngspice runs (mos_ss, 125 C, 1.2 V sine power clocks, the extracted cells).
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
library (acorn_pal_ss_1p20V_125C) {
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
  default_max_transition : 60.38100;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (ss_1p20V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.2;
  }
  default_operating_conditions : ss_1p20V_125C;
  lu_table_template (pal_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
    index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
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
    index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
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
      value : 131.775648;
    }
    leakage_power () {
      when : "!PC";
      value : 13.292820;
    }
    ff (IQ, IQN) {
      clocked_on : "PC";
      next_state : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 4.3901;
      max_transition : 60.38100;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("2.12371, 5.82352, 18.32062, 41.32184, 124.34103");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-1.51066, -10.05099, -31.00948, -124.73606, -124.66195");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 4.3577;
      max_transition : 60.38100;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("2.12255, 5.82107, 18.31725, 41.31806, 124.33449");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-1.51034, -10.04305, -31.00732, -124.73111, -124.67224");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 61.6848;
      rise_capacitance : 61.6848;
      fall_capacitance : 60.0600;
      rise_capacitance_range (17.1343, 61.6848);
      fall_capacitance_range (15.7587, 60.0600);
      min_period : 10.0000;
      max_transition : 59.03345;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (pal_energy_clock) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          values ("3.36342, 3.09869, 2.89472, 2.65156, 2.50718, 2.41291, 2.34968, 2.31059");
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
      capacitance : 2.5059;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (F) {
      direction : output;
      function : "IQ";
      max_capacitance : 48.3901;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "0.39980, 0.51719, 0.69365, 1.68917", \
            "0.43883, 0.58143, 0.79608, 1.96380", \
            "0.46044, 0.63067, 0.88972, 2.28143", \
            "0.44494, 0.65753, 0.99900, 2.86840", \
            "0.38199, 0.61008, 1.01737, 3.41032", \
            "0.30504, 0.51944, 0.95563, 3.91870", \
            "0.27605, 0.44058, 0.83361, 4.38754", \
            "0.28097, 0.39901, 0.62505, 5.07090" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "2.75990, 2.85657, 3.00177, 3.21946", \
            "3.93389, 3.95846, 4.02390, 3.19664", \
            "5.48373, 5.44399, 5.42988, 3.90017", \
            "9.26935, 9.08274, 8.86831, 6.10423", \
            "14.29231, 14.01165, 13.56517, 9.56383", \
            "20.75167, 20.53817, 20.01230, 14.73105", \
            "29.25329, 29.12824, 28.73604, 22.19559", \
            "58.76799, 58.71017, 58.59973, 50.35139" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "-0.53497, -0.46830, -0.34403, 0.22093", \
            "-0.81089, -0.74332, -0.61835, -0.03788", \
            "-1.18096, -1.11246, -0.98571, -0.40640", \
            "-2.04786, -1.97767, -1.84662, -1.25772", \
            "-3.13413, -3.06238, -2.92641, -2.32628", \
            "-4.53360, -4.45914, -4.31953, -3.70956", \
            "-6.40186, -6.32625, -6.18127, -5.56335", \
            "-12.95168, -12.87785, -12.73260, -12.08198" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "3.03009, 3.06718, 3.14499, 5.42175", \
            "4.30036, 4.33383, 4.39847, 5.65039", \
            "5.99128, 6.02569, 6.08684, 7.16328", \
            "9.94093, 9.97267, 10.04110, 11.05075", \
            "14.87388, 14.91107, 14.98473, 15.98489", \
            "21.20859, 21.25480, 21.33422, 22.33660", \
            "29.64818, 29.69706, 29.79097, 30.79915", \
            "59.15183, 59.18760, 59.26657, 60.38012" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "0.00000, 1.30744, 4.21252, 18.00775", \
            "0.00000, 1.19449, 3.81451, 15.70970", \
            "0.00000, 1.10867, 3.50562, 13.41723", \
            "0.00000, 1.00853, 3.15477, 10.49698", \
            "0.00000, 0.94890, 2.94844, 8.71958", \
            "0.00000, 0.91079, 2.81265, 7.50068", \
            "0.00000, 0.88751, 2.72651, 6.59990", \
            "0.00000, 0.87996, 2.68104, 5.31732" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "0.00000, 1.30744, 4.21252, 18.00775", \
            "0.00000, 1.19449, 3.81451, 15.70970", \
            "0.00000, 1.10867, 3.50562, 13.41723", \
            "0.00000, 1.00853, 3.15477, 10.49698", \
            "0.00000, 0.94890, 2.94844, 8.71958", \
            "0.00000, 0.91079, 2.81265, 7.50068", \
            "0.00000, 0.88751, 2.72651, 6.59990", \
            "0.00000, 0.87996, 2.68104, 5.31732" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 48.3901;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "0.40082, 0.52023, 0.70040, 1.69037", \
            "0.43996, 0.58495, 0.80385, 1.96489", \
            "0.46171, 0.63475, 0.89880, 2.28260", \
            "0.44623, 0.66253, 1.01036, 2.86976", \
            "0.38353, 0.61620, 1.03387, 3.41207", \
            "0.30691, 0.52582, 0.97332, 3.91962", \
            "0.27797, 0.44505, 0.84738, 4.38847", \
            "0.28237, 0.40355, 0.63704, 5.07350" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "2.75990, 2.85803, 3.00337, 3.22559", \
            "3.93535, 3.95900, 4.02332, 3.19823", \
            "5.48396, 5.44348, 5.42693, 3.90106", \
            "9.26759, 9.07617, 8.86425, 6.10410", \
            "14.28854, 14.01022, 13.54919, 9.56194", \
            "20.76112, 20.53175, 19.99575, 14.72949", \
            "29.25093, 29.12552, 28.72254, 22.19293", \
            "58.76889, 58.70343, 58.59651, 50.35747" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "-0.53428, -0.46651, -0.34004, 0.22182", \
            "-0.81015, -0.74141, -0.61419, -0.03703", \
            "-1.18017, -1.11043, -0.98143, -0.40564", \
            "-2.04701, -1.97549, -1.84223, -1.25702", \
            "-3.13324, -3.06015, -2.92200, -2.32558", \
            "-4.53267, -4.45690, -4.31530, -3.70885", \
            "-6.40092, -6.32399, -6.17725, -5.56262", \
            "-12.95073, -12.87572, -12.72880, -12.08122" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "3.03044, 3.06810, 3.14701, 5.43354", \
            "4.30080, 4.33489, 4.40038, 5.65202", \
            "5.99184, 6.02686, 6.08891, 7.16429", \
            "9.94152, 9.97412, 10.04328, 11.05153", \
            "14.87462, 14.91257, 14.98727, 15.98566", \
            "21.20941, 21.25633, 21.33586, 22.33736", \
            "29.64904, 29.69871, 29.79223, 30.79998", \
            "59.15269, 59.18893, 59.26753, 60.38100" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "0.00000, 1.30744, 4.21252, 18.00775", \
            "0.00000, 1.19449, 3.81451, 15.70970", \
            "0.00000, 1.10867, 3.50562, 13.41723", \
            "0.00000, 1.00853, 3.15477, 10.49698", \
            "0.00000, 0.94890, 2.94844, 8.71958", \
            "0.00000, 0.91079, 2.81265, 7.50068", \
            "0.00000, 0.88751, 2.72651, 6.59990", \
            "0.00000, 0.87996, 2.68104, 5.31732" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "0.00000, 1.30744, 4.21252, 18.00775", \
            "0.00000, 1.19449, 3.81451, 15.70970", \
            "0.00000, 1.10867, 3.50562, 13.41723", \
            "0.00000, 1.00853, 3.15477, 10.49698", \
            "0.00000, 0.94890, 2.94844, 8.71958", \
            "0.00000, 0.91079, 2.81265, 7.50068", \
            "0.00000, 0.88751, 2.72651, 6.59990", \
            "0.00000, 0.87996, 2.68104, 5.31732" \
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
      value : 131.775648;
    }
    leakage_power () {
      when : "!PCB";
      value : 13.292820;
    }
    ff (IQ, IQN) {
      clocked_on : "PCB";
      next_state : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 4.3644;
      max_transition : 60.38012;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("2.12262, 5.81644, 18.31630, 41.31667, 124.33209");
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-1.51001, -10.04801, -31.00627, -124.73129, -124.66313");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 4.3901;
      max_transition : 60.38012;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("2.12371, 5.82353, 18.32012, 41.32440, 124.35518");
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-1.51079, -10.04631, -31.01165, -124.73790, -124.66297");
        }
      }
    }
    pin (PCB) {
      direction : input;
      clock : true;
      capacitance : 61.6848;
      rise_capacitance : 61.6848;
      fall_capacitance : 60.0600;
      rise_capacitance_range (17.1343, 61.6848);
      fall_capacitance_range (15.7587, 60.0600);
      min_period : 10.0000;
      max_transition : 59.03345;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (pal_energy_clock) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          values ("3.36335, 3.09865, 2.89858, 2.65544, 2.51083, 2.41657, 2.35333, 2.31344");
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
      capacitance : 2.5059;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (F) {
      direction : output;
      function : "IQ";
      max_capacitance : 48.3901;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "0.40082, 0.52016, 0.69991, 1.69017", \
            "0.43996, 0.58496, 0.80386, 1.96488", \
            "0.46148, 0.63461, 0.89894, 2.28237", \
            "0.44633, 0.66360, 1.00949, 2.86943", \
            "0.37886, 0.61596, 1.03075, 3.41218", \
            "0.30783, 0.52426, 0.96995, 3.91936", \
            "0.27716, 0.44817, 0.85432, 4.38951", \
            "0.28239, 0.40376, 0.63845, 5.07465" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "2.75989, 2.85803, 3.00337, 3.22558", \
            "3.93535, 3.95900, 4.02320, 3.19823", \
            "5.48399, 5.44351, 5.42681, 3.90106", \
            "9.26674, 9.07812, 8.86029, 6.10382", \
            "14.28799, 14.00892, 13.54901, 9.56294", \
            "20.76195, 20.53194, 19.99388, 14.72942", \
            "29.25052, 29.12612, 28.72287, 22.19293", \
            "58.76226, 58.70249, 58.59643, 50.35356" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "-0.53427, -0.46650, -0.34131, 0.22123", \
            "-0.81015, -0.74140, -0.61418, -0.03704", \
            "-1.18088, -1.11105, -0.98176, -0.40607", \
            "-2.04776, -1.97615, -1.84263, -1.25744", \
            "-3.13402, -3.06083, -2.92243, -2.32601", \
            "-4.53349, -4.45759, -4.31574, -3.70929", \
            "-6.40176, -6.32470, -6.17770, -5.56308", \
            "-12.95158, -12.87643, -12.72929, -12.08170" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "3.03046, 3.06813, 3.14436, 5.43445", \
            "4.30081, 4.33491, 4.40040, 5.65199", \
            "5.99045, 6.02565, 6.08825, 7.16321", \
            "9.94008, 9.97280, 10.04253, 11.05054", \
            "14.87306, 14.91128, 14.98645, 15.98465", \
            "21.20778, 21.25502, 21.33507, 22.33635", \
            "29.64736, 29.69734, 29.79143, 30.79892", \
            "59.15106, 59.18765, 59.26667, 60.37989" \
          );
        }
      }
      internal_power () {
        related_pin : "PCB";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "0.00000, 1.30743, 4.21537, 18.00907", \
            "0.00000, 1.19448, 3.81448, 15.70973", \
            "0.00000, 1.10823, 3.50439, 13.41698", \
            "0.00000, 1.00819, 3.15368, 10.49680", \
            "0.00000, 0.94863, 2.94751, 8.71953", \
            "0.00000, 0.91055, 2.81185, 7.50066", \
            "0.00000, 0.88738, 2.72577, 6.59987", \
            "0.00000, 0.88024, 2.68085, 5.31784" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "0.00000, 1.30743, 4.21537, 18.00907", \
            "0.00000, 1.19448, 3.81448, 15.70973", \
            "0.00000, 1.10823, 3.50439, 13.41698", \
            "0.00000, 1.00819, 3.15368, 10.49680", \
            "0.00000, 0.94863, 2.94751, 8.71953", \
            "0.00000, 0.91055, 2.81185, 7.50066", \
            "0.00000, 0.88738, 2.72577, 6.59987", \
            "0.00000, 0.88024, 2.68085, 5.31784" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 48.3901;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "0.39980, 0.51719, 0.69365, 1.68917", \
            "0.43883, 0.58143, 0.79608, 1.96380", \
            "0.46044, 0.63067, 0.88972, 2.28143", \
            "0.44494, 0.65753, 0.99900, 2.86840", \
            "0.38199, 0.61008, 1.01737, 3.41032", \
            "0.30505, 0.51948, 0.95583, 3.91867", \
            "0.27605, 0.44058, 0.83361, 4.38754", \
            "0.28097, 0.39901, 0.62505, 5.07090" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "2.75990, 2.85657, 3.00176, 3.21945", \
            "3.93389, 3.95846, 4.02390, 3.19664", \
            "5.48370, 5.44393, 5.42989, 3.90016", \
            "9.26964, 9.08086, 8.87300, 6.10432", \
            "14.29101, 14.01224, 13.56503, 9.56387", \
            "20.75179, 20.53812, 20.01187, 14.73106", \
            "29.25340, 29.12548, 28.72751, 22.19559", \
            "58.76801, 58.71188, 58.59987, 50.36377" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "-0.53497, -0.46830, -0.34403, 0.22093", \
            "-0.81089, -0.74332, -0.61835, -0.03788", \
            "-1.18096, -1.11246, -0.98571, -0.40640", \
            "-2.04786, -1.97767, -1.84662, -1.25772", \
            "-3.13413, -3.06238, -2.92641, -2.32628", \
            "-4.53360, -4.45914, -4.31953, -3.70956", \
            "-6.40186, -6.32625, -6.18127, -5.56335", \
            "-12.95168, -12.87785, -12.73260, -12.08198" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "3.03009, 3.06718, 3.14499, 5.42175", \
            "4.30036, 4.33383, 4.39847, 5.65039", \
            "5.99128, 6.02569, 6.08684, 7.16328", \
            "9.94093, 9.97267, 10.04110, 11.05075", \
            "14.87388, 14.91107, 14.98473, 15.98489", \
            "21.20860, 21.25480, 21.33422, 22.33660", \
            "29.64818, 29.69706, 29.79097, 30.79915", \
            "59.15183, 59.18760, 59.26657, 60.38012" \
          );
        }
      }
      internal_power () {
        related_pin : "PCB";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "0.00000, 1.30743, 4.21537, 18.00907", \
            "0.00000, 1.19448, 3.81448, 15.70973", \
            "0.00000, 1.10823, 3.50439, 13.41698", \
            "0.00000, 1.00819, 3.15368, 10.49680", \
            "0.00000, 0.94863, 2.94751, 8.71953", \
            "0.00000, 0.91055, 2.81185, 7.50066", \
            "0.00000, 0.88738, 2.72577, 6.59987", \
            "0.00000, 0.88024, 2.68085, 5.31784" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.39015, 8.78029, 17.56059, 48.39015");
          values ( \
            "0.00000, 1.30743, 4.21537, 18.00907", \
            "0.00000, 1.19448, 3.81448, 15.70973", \
            "0.00000, 1.10823, 3.50439, 13.41698", \
            "0.00000, 1.00819, 3.15368, 10.49680", \
            "0.00000, 0.94863, 2.94751, 8.71953", \
            "0.00000, 0.91055, 2.81185, 7.50066", \
            "0.00000, 0.88738, 2.72577, 6.59987", \
            "0.00000, 0.88024, 2.68085, 5.31784" \
          );
        }
      }
    }
  }
}
