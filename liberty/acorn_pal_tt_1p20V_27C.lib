/* acorn-chain PAL cells, corner tt_1p20V_27C: written by signoff/sim/liberty.py from our own
   ngspice runs (mos_tt, 27 C, 1.2 V sine power clocks, the extracted cells).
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
library (acorn_pal_tt_1p20V_27C) {
  comment : "acorn-chain PAL cells (pass-transistor adiabatic logic), power-clocked by PC/PCB";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 27;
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
  default_max_transition : 60.17516;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (tt_1p20V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_27C;
  lu_table_template (pal_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
    index_2 ("4.40171, 8.80342, 17.60683, 68.40171");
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
    index_2 ("4.40171, 8.80342, 17.60683, 68.40171");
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
      value : 22.249365;
    }
    leakage_power () {
      when : "!PC";
      value : 0.005984;
    }
    ff (IQ, IQN) {
      clocked_on : "PC";
      next_state : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 4.4017;
      max_transition : 60.17516;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("1.63383, 6.01374, 18.44474, 41.47362, 124.67097");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-2.26436, -10.23532, -31.10817, -104.00683, -124.79557");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 4.3693;
      max_transition : 60.17516;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("1.63205, 6.01221, 18.44333, 41.46743, 124.65186");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-2.26313, -10.23594, -31.10904, -104.00341, -124.81150");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 81.7268;
      rise_capacitance : 81.7268;
      fall_capacitance : 80.1496;
      rise_capacitance_range (17.2220, 81.7268);
      fall_capacitance_range (15.8959, 80.1496);
      min_period : 9.4574;
      max_transition : 59.03345;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (pal_energy_clock) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          values ("3.06294, 2.85415, 2.69200, 2.49969, 2.38567, 2.31110, 2.26059, 2.22838");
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
      max_capacitance : 68.4017;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60683, 68.40171");
          values ( \
            "0.27356, 0.36946, 0.51470, 1.63109", \
            "0.28065, 0.39525, 0.57083, 1.87604", \
            "0.27055, 0.40155, 0.61031, 2.16062", \
            "0.21960, 0.36284, 0.61828, 2.68199", \
            "0.17224, 0.29006, 0.55996, 3.15219", \
            "0.15981, 0.24892, 0.46568, 3.57668", \
            "0.16168, 0.23808, 0.39285, 3.94988", \
            "0.16755, 0.23512, 0.36422, 4.38150" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60683, 68.40171");
          values ( \
            "2.80162, 2.82333, 2.87646, 2.86727", \
            "3.98136, 3.95691, 3.95764, 3.07605", \
            "5.60462, 5.52091, 5.44232, 3.83185", \
            "9.59308, 9.43773, 9.18257, 6.18553", \
            "14.60458, 14.51015, 14.22027, 9.89418", \
            "20.95488, 20.91205, 20.73299, 15.29385", \
            "29.38616, 29.35789, 29.29134, 22.96426", \
            "58.90138, 58.87651, 58.84406, 51.61645" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60683, 68.40171");
          values ( \
            "-0.57350, -0.52830, -0.44474, 0.16978", \
            "-0.85167, -0.80575, -0.72095, -0.10830", \
            "-1.22346, -1.17698, -1.09054, -0.48036", \
            "-2.09287, -2.04537, -1.95546, -1.33358", \
            "-3.18173, -3.13243, -3.03955, -2.40531", \
            "-4.58288, -4.53260, -4.43491, -3.79221", \
            "-6.45247, -6.40139, -6.30013, -5.64958", \
            "-13.00339, -12.95338, -12.85307, -12.17651" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60683, 68.40171");
          values ( \
            "2.99542, 3.01042, 3.03898, 4.84008", \
            "4.26216, 4.27812, 4.30388, 5.44415", \
            "5.95417, 5.96826, 5.99475, 6.98909", \
            "9.89929, 9.91538, 9.94773, 10.88330", \
            "14.82560, 14.84829, 14.88635, 15.81218", \
            "21.15650, 21.18241, 21.23562, 22.15777", \
            "29.59353, 29.62158, 29.68427, 30.61021", \
            "59.09919, 59.11959, 59.16879, 60.17463" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60683, 68.40171");
          values ( \
            "0.00000, 1.17672, 3.75418, 25.64032", \
            "0.00000, 1.08947, 3.44053, 21.91498", \
            "0.00000, 1.02230, 3.20553, 18.54172", \
            "0.00000, 0.94214, 2.92703, 14.44661", \
            "0.00000, 0.89640, 2.76434, 12.00991", \
            "0.00000, 0.86799, 2.66178, 10.35884", \
            "0.00000, 0.85100, 2.59769, 9.14887", \
            "0.00000, 0.84823, 2.57007, 7.44667" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60683, 68.40171");
          values ( \
            "0.00000, 1.17672, 3.75418, 25.64032", \
            "0.00000, 1.08947, 3.44053, 21.91498", \
            "0.00000, 1.02230, 3.20553, 18.54172", \
            "0.00000, 0.94214, 2.92703, 14.44661", \
            "0.00000, 0.89640, 2.76434, 12.00991", \
            "0.00000, 0.86799, 2.66178, 10.35884", \
            "0.00000, 0.85100, 2.59769, 9.14887", \
            "0.00000, 0.84823, 2.57007, 7.44667" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 68.4017;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60683, 68.40171");
          values ( \
            "0.27426, 0.37168, 0.51964, 1.63186", \
            "0.28151, 0.39751, 0.57657, 1.87680", \
            "0.27144, 0.40432, 0.61699, 2.16136", \
            "0.21984, 0.36572, 0.62651, 2.68283", \
            "0.17297, 0.29315, 0.56831, 3.15265", \
            "0.16042, 0.25166, 0.47547, 3.57724", \
            "0.16242, 0.24086, 0.40004, 3.95073", \
            "0.16867, 0.23811, 0.36950, 4.38310" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60683, 68.40171");
          values ( \
            "2.80283, 2.82405, 2.87633, 2.86969", \
            "3.98097, 3.95687, 3.95586, 3.07705", \
            "5.60381, 5.51897, 5.43674, 3.83240", \
            "9.59358, 9.43876, 9.17122, 6.18720", \
            "14.60495, 14.50715, 14.21333, 9.89348", \
            "20.95449, 20.90987, 20.72078, 15.29302", \
            "29.38439, 29.35484, 29.28588, 22.96127", \
            "58.89389, 58.87731, 58.83854, 51.61544" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60683, 68.40171");
          values ( \
            "-0.57304, -0.52706, -0.44211, 0.17043", \
            "-0.85117, -0.80446, -0.71822, -0.10775", \
            "-1.22300, -1.17561, -1.08771, -0.47987", \
            "-2.09231, -2.04395, -1.95257, -1.33313", \
            "-3.18115, -3.13094, -3.03677, -2.40485", \
            "-4.58228, -4.53112, -4.43225, -3.79174", \
            "-6.45186, -6.39994, -6.29752, -5.64911", \
            "-13.00278, -12.95203, -12.85065, -12.17602" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60683, 68.40171");
          values ( \
            "2.99564, 3.01103, 3.03982, 4.84354", \
            "4.26240, 4.27872, 4.30487, 5.44504", \
            "5.95276, 5.96910, 5.99585, 6.98967", \
            "9.89969, 9.91622, 9.94922, 10.88376", \
            "14.82606, 14.84934, 14.88733, 15.81265", \
            "21.15701, 21.18346, 21.23640, 22.15824", \
            "29.59407, 29.62257, 29.68513, 30.61071", \
            "59.09972, 59.12034, 59.16926, 60.17516" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60683, 68.40171");
          values ( \
            "0.00000, 1.17672, 3.75418, 25.64032", \
            "0.00000, 1.08947, 3.44053, 21.91498", \
            "0.00000, 1.02230, 3.20553, 18.54172", \
            "0.00000, 0.94214, 2.92703, 14.44661", \
            "0.00000, 0.89640, 2.76434, 12.00991", \
            "0.00000, 0.86799, 2.66178, 10.35884", \
            "0.00000, 0.85100, 2.59769, 9.14887", \
            "0.00000, 0.84823, 2.57007, 7.44667" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60683, 68.40171");
          values ( \
            "0.00000, 1.17672, 3.75418, 25.64032", \
            "0.00000, 1.08947, 3.44053, 21.91498", \
            "0.00000, 1.02230, 3.20553, 18.54172", \
            "0.00000, 0.94214, 2.92703, 14.44661", \
            "0.00000, 0.89640, 2.76434, 12.00991", \
            "0.00000, 0.86799, 2.66178, 10.35884", \
            "0.00000, 0.85100, 2.59769, 9.14887", \
            "0.00000, 0.84823, 2.57007, 7.44667" \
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
      value : 22.249365;
    }
    leakage_power () {
      when : "!PCB";
      value : 0.005984;
    }
    ff (IQ, IQN) {
      clocked_on : "PCB";
      next_state : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 4.3749;
      max_transition : 60.17463;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("1.63201, 6.01247, 18.44269, 41.46974, 311.81265");
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-2.26308, -10.23037, -31.10669, -104.00568, -124.80606");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 4.4017;
      max_transition : 60.17463;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("1.63349, 6.01384, 18.44522, 41.47270, 311.81581");
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-2.26440, -10.23848, -31.11060, -104.00582, -124.81095");
        }
      }
    }
    pin (PCB) {
      direction : input;
      clock : true;
      capacitance : 81.7268;
      rise_capacitance : 81.7268;
      fall_capacitance : 80.1496;
      rise_capacitance_range (17.2221, 81.7268);
      fall_capacitance_range (15.8959, 80.1496);
      min_period : 9.4574;
      max_transition : 59.03345;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (pal_energy_clock) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          values ("3.06691, 2.85813, 2.69593, 2.50364, 2.38957, 2.31508, 2.26456, 2.23230");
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
      max_capacitance : 68.4017;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60684, 68.40171");
          values ( \
            "0.27408, 0.37162, 0.51973, 1.63172", \
            "0.28100, 0.39752, 0.57670, 1.87666", \
            "0.27121, 0.40414, 0.61708, 2.16118", \
            "0.21715, 0.36321, 0.62544, 2.68264", \
            "0.17229, 0.29265, 0.56895, 3.15288", \
            "0.16038, 0.25211, 0.47474, 3.57731", \
            "0.16259, 0.24062, 0.39996, 3.95103", \
            "0.16883, 0.23839, 0.36914, 4.38418" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60684, 68.40171");
          values ( \
            "2.80257, 2.82406, 2.87634, 2.86968", \
            "3.98114, 3.95609, 3.95588, 3.07705", \
            "5.60394, 5.51878, 5.43781, 3.83240", \
            "9.59344, 9.43850, 9.17130, 6.18688", \
            "14.60515, 14.50708, 14.21029, 9.89520", \
            "20.95429, 20.91112, 20.72390, 15.29249", \
            "29.38430, 29.35587, 29.28733, 22.96293", \
            "58.89332, 58.87826, 58.83869, 51.61672" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60684, 68.40171");
          values ( \
            "-0.57345, -0.52744, -0.44228, 0.17005", \
            "-0.85161, -0.80485, -0.71843, -0.10804", \
            "-1.22339, -1.17602, -1.08795, -0.48013", \
            "-2.09279, -2.04437, -1.95283, -1.33338", \
            "-3.18165, -3.13138, -3.03704, -2.40512", \
            "-4.58279, -4.53155, -4.43252, -3.79201", \
            "-6.45240, -6.40039, -6.29781, -5.64939", \
            "-13.00328, -12.95245, -12.85096, -12.17650" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60684, 68.40171");
          values ( \
            "2.99486, 3.01030, 3.03947, 4.84253", \
            "4.26159, 4.27799, 4.30446, 5.44433", \
            "5.95361, 5.96832, 5.99541, 6.98903", \
            "9.89875, 9.91543, 9.94873, 10.88317", \
            "14.82507, 14.84849, 14.88685, 15.81203", \
            "21.15598, 21.18263, 21.23593, 22.15761", \
            "29.59298, 29.62172, 29.68461, 30.61007", \
            "59.09876, 59.11960, 59.16874, 60.16521" \
          );
        }
      }
      internal_power () {
        related_pin : "PCB";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60684, 68.40171");
          values ( \
            "0.00000, 1.17621, 3.75278, 25.63964", \
            "0.00000, 1.08904, 3.43928, 21.91464", \
            "0.00000, 1.02192, 3.20440, 18.54153", \
            "0.00000, 0.94179, 2.92593, 14.44653", \
            "0.00000, 0.89605, 2.76339, 12.00987", \
            "0.00000, 0.86750, 2.66091, 10.35863", \
            "0.00000, 0.85066, 2.59678, 9.14889", \
            "0.00000, 0.84778, 2.56934, 7.44587" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60684, 68.40171");
          values ( \
            "0.00000, 1.17621, 3.75278, 25.63964", \
            "0.00000, 1.08904, 3.43928, 21.91464", \
            "0.00000, 1.02192, 3.20440, 18.54153", \
            "0.00000, 0.94179, 2.92593, 14.44653", \
            "0.00000, 0.89605, 2.76339, 12.00987", \
            "0.00000, 0.86750, 2.66091, 10.35863", \
            "0.00000, 0.85066, 2.59678, 9.14889", \
            "0.00000, 0.84778, 2.56934, 7.44587" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 68.4017;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60684, 68.40171");
          values ( \
            "0.27356, 0.36946, 0.51470, 1.63109", \
            "0.28065, 0.39525, 0.57083, 1.87604", \
            "0.27055, 0.40155, 0.61031, 2.16062", \
            "0.21960, 0.36284, 0.61828, 2.68199", \
            "0.17224, 0.29006, 0.55996, 3.15219", \
            "0.15981, 0.24893, 0.46566, 3.57668", \
            "0.16168, 0.23808, 0.39285, 3.94988", \
            "0.16755, 0.23512, 0.36422, 4.38152" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60684, 68.40171");
          values ( \
            "2.80160, 2.82335, 2.87645, 2.86734", \
            "3.98132, 3.95687, 3.95763, 3.07610", \
            "5.60284, 5.52097, 5.44513, 3.83001", \
            "9.59314, 9.43889, 9.17942, 6.18521", \
            "14.60481, 14.51019, 14.22016, 9.89437", \
            "20.95493, 20.91197, 20.73253, 15.29443", \
            "29.38603, 29.35783, 29.28944, 22.96332", \
            "58.90135, 58.87641, 58.84418, 51.61615" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60684, 68.40171");
          values ( \
            "-0.57350, -0.52830, -0.44474, 0.16978", \
            "-0.85167, -0.80575, -0.72095, -0.10830", \
            "-1.22346, -1.17698, -1.09054, -0.48036", \
            "-2.09287, -2.04537, -1.95546, -1.33358", \
            "-3.18173, -3.13243, -3.03955, -2.40531", \
            "-4.58288, -4.53260, -4.43491, -3.79221", \
            "-6.45247, -6.40139, -6.30013, -5.64958", \
            "-13.00339, -12.95338, -12.85307, -12.17651" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60684, 68.40171");
          values ( \
            "2.99542, 3.01042, 3.03898, 4.84007", \
            "4.26216, 4.27812, 4.30388, 5.44415", \
            "5.95417, 5.96826, 5.99475, 6.98909", \
            "9.89929, 9.91538, 9.94773, 10.88330", \
            "14.82560, 14.84829, 14.88635, 15.81218", \
            "21.15650, 21.18241, 21.23562, 22.15777", \
            "29.59353, 29.62158, 29.68427, 30.61021", \
            "59.09919, 59.11959, 59.16879, 60.17463" \
          );
        }
      }
      internal_power () {
        related_pin : "PCB";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60684, 68.40171");
          values ( \
            "0.00000, 1.17621, 3.75278, 25.63964", \
            "0.00000, 1.08904, 3.43928, 21.91464", \
            "0.00000, 1.02192, 3.20440, 18.54153", \
            "0.00000, 0.94179, 2.92593, 14.44653", \
            "0.00000, 0.89605, 2.76339, 12.00987", \
            "0.00000, 0.86750, 2.66091, 10.35863", \
            "0.00000, 0.85066, 2.59678, 9.14889", \
            "0.00000, 0.84778, 2.56934, 7.44587" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.40171, 8.80342, 17.60684, 68.40171");
          values ( \
            "0.00000, 1.17621, 3.75278, 25.63964", \
            "0.00000, 1.08904, 3.43928, 21.91464", \
            "0.00000, 1.02192, 3.20440, 18.54153", \
            "0.00000, 0.94179, 2.92593, 14.44653", \
            "0.00000, 0.89605, 2.76339, 12.00987", \
            "0.00000, 0.86750, 2.66091, 10.35863", \
            "0.00000, 0.85066, 2.59678, 9.14889", \
            "0.00000, 0.84778, 2.56934, 7.44587" \
          );
        }
      }
    }
  }
}
