/* acorn-chain PAL cells, corner ff_1p20V_m40C: written by signoff/sim/liberty.py from our own
   ngspice runs (mos_ff, -40 C, 1.2 V sine power clocks, the extracted cells).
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
library (acorn_pal_ff_1p20V_m40C) {
  comment : "acorn-chain PAL cells (pass-transistor adiabatic logic), power-clocked by PC/PCB";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : -40;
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
  default_max_transition : 59.95807;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (ff_1p20V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.2;
  }
  default_operating_conditions : ff_1p20V_m40C;
  lu_table_template (pal_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
    index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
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
    index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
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
      value : 28.688050;
    }
    leakage_power () {
      when : "!PC";
      value : 0.000000;
    }
    ff (IQ, IQN) {
      clocked_on : "PC";
      next_state : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 4.5621;
      max_transition : 59.95807;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("1.75806, 6.12142, 12.41340, 41.51771, 62.40887");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-3.02825, -10.34811, -31.17534, -62.41062, -124.89880");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 4.5298;
      max_transition : 59.95807;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("1.75736, 6.12101, 12.41022, 41.52331, 62.41051");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-3.02740, -10.34835, -31.17566, -62.41021, -124.89931");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 114.6142;
      rise_capacitance : 114.6142;
      fall_capacitance : 112.2061;
      rise_capacitance_range (17.4030, 114.6142);
      fall_capacitance_range (16.1305, 112.2061);
      min_period : 10.0000;
      max_transition : 59.03345;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (pal_energy_clock) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          values ("2.75962, 2.59423, 2.47050, 2.33375, 2.26495, 2.23442, 2.23505, 2.35055");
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
      capacitance : 2.5058;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (F) {
      direction : output;
      function : "IQ";
      max_capacitance : 100.5621;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "0.11843, 0.18436, 0.29914, 1.64200", \
            "0.10317, 0.16784, 0.29250, 1.83223", \
            "0.08938, 0.14516, 0.26938, 2.03886", \
            "0.08062, 0.12310, 0.21964, 2.40240", \
            "0.08230, 0.12119, 0.19818, 2.68774", \
            "0.08388, 0.12097, 0.19245, 2.89137", \
            "0.08527, 0.12118, 0.18979, 2.99869", \
            "0.08784, 0.12193, 0.18688, 2.79035" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "2.90932, 2.91290, 2.93051, 3.18006", \
            "4.15070, 4.13291, 4.11029, 3.22173", \
            "5.84781, 5.82745, 5.76204, 4.00116", \
            "9.79986, 9.79587, 9.76944, 6.62062", \
            "14.71524, 14.71805, 14.71936, 10.76139", \
            "21.04087, 21.04460, 21.04678, 16.62570", \
            "29.47092, 29.47877, 29.48323, 24.82525", \
            "58.99354, 59.00126, 59.01314, 54.75025" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "-0.59855, -0.56555, -0.50362, 0.17671", \
            "-0.87735, -0.84377, -0.77999, -0.12296", \
            "-1.24970, -1.21562, -1.14915, -0.51221", \
            "-2.12067, -2.08471, -2.01590, -1.37738", \
            "-3.21108, -3.17457, -3.10239, -2.45486", \
            "-4.61466, -4.57838, -4.50557, -3.84603", \
            "-6.48769, -6.45264, -6.38234, -5.70655", \
            "-13.04716, -13.01968, -12.96461, -12.23863" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "2.98007, 2.99306, 3.01571, 5.14524", \
            "4.24935, 4.26141, 4.28670, 5.39127", \
            "5.94085, 5.95369, 5.98535, 6.87763", \
            "9.88184, 9.90112, 9.93381, 10.73566", \
            "14.80344, 14.82382, 14.86575, 15.64548", \
            "21.12611, 21.14446, 21.18551, 21.97634", \
            "29.55128, 29.56360, 29.59238, 30.41658", \
            "59.02747, 59.00824, 58.97557, 59.95807" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "0.00000, 1.05697, 3.35392, 38.93688", \
            "0.00000, 0.98670, 3.10386, 32.38466", \
            "0.00000, 0.93531, 2.91694, 26.65381", \
            "0.00000, 0.88180, 2.71887, 20.17169", \
            "0.00000, 0.85892, 2.62726, 16.52701", \
            "0.00000, 0.85240, 2.59280, 14.15096", \
            "0.00000, 0.85858, 2.60221, 12.47038", \
            "0.00000, 0.92521, 2.78662, 10.23242" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "0.00000, 1.05697, 3.35392, 38.93688", \
            "0.00000, 0.98670, 3.10386, 32.38466", \
            "0.00000, 0.93531, 2.91694, 26.65381", \
            "0.00000, 0.88180, 2.71887, 20.17169", \
            "0.00000, 0.85892, 2.62726, 16.52701", \
            "0.00000, 0.85240, 2.59280, 14.15096", \
            "0.00000, 0.85858, 2.60221, 12.47038", \
            "0.00000, 0.92521, 2.78662, 10.23242" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 100.5621;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "0.11883, 0.18581, 0.30238, 1.64256", \
            "0.10374, 0.16921, 0.29607, 1.83279", \
            "0.08971, 0.14638, 0.27296, 2.03938", \
            "0.08091, 0.12412, 0.22276, 2.40327", \
            "0.08265, 0.12226, 0.20095, 2.68822", \
            "0.08413, 0.12219, 0.19535, 2.89200", \
            "0.08558, 0.12234, 0.19283, 2.99922", \
            "0.08824, 0.12320, 0.18978, 2.79226" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "2.91002, 2.91299, 2.93003, 3.18290", \
            "4.15132, 4.13355, 4.10946, 3.22227", \
            "5.84769, 5.82797, 5.75977, 4.00120", \
            "9.79991, 9.79581, 9.76641, 6.61934", \
            "14.71703, 14.71817, 14.71743, 10.75803", \
            "21.04093, 21.04369, 21.04660, 16.62615", \
            "29.47238, 29.47908, 29.48411, 24.82810", \
            "58.99272, 58.99670, 59.01088, 54.74408" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "-0.59824, -0.56475, -0.50193, 0.17720", \
            "-0.87704, -0.84293, -0.77829, -0.12257", \
            "-1.24937, -1.21477, -1.14753, -0.51189", \
            "-2.12032, -2.08384, -2.01434, -1.37709", \
            "-3.21071, -3.17373, -3.10092, -2.45457", \
            "-4.61432, -4.57756, -4.50410, -3.84573", \
            "-6.48734, -6.45186, -6.38089, -5.70626", \
            "-13.04681, -13.01893, -12.96313, -12.23873" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "2.98018, 2.99334, 3.01608, 5.14935", \
            "4.24949, 4.26184, 4.28704, 5.39191", \
            "5.94101, 5.95403, 5.98556, 6.87798", \
            "9.88207, 9.90155, 9.93384, 10.73592", \
            "14.80371, 14.82421, 14.86564, 15.64575", \
            "21.12632, 21.14480, 21.18553, 21.97661", \
            "29.55151, 29.56386, 29.59233, 30.41688", \
            "59.02768, 59.00843, 58.97558, 59.95648" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "0.00000, 1.05697, 3.35392, 38.93688", \
            "0.00000, 0.98670, 3.10386, 32.38466", \
            "0.00000, 0.93531, 2.91694, 26.65381", \
            "0.00000, 0.88180, 2.71887, 20.17169", \
            "0.00000, 0.85892, 2.62726, 16.52701", \
            "0.00000, 0.85240, 2.59280, 14.15096", \
            "0.00000, 0.85858, 2.60221, 12.47038", \
            "0.00000, 0.92521, 2.78662, 10.23242" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "0.00000, 1.05697, 3.35392, 38.93688", \
            "0.00000, 0.98670, 3.10386, 32.38466", \
            "0.00000, 0.93531, 2.91694, 26.65381", \
            "0.00000, 0.88180, 2.71887, 20.17169", \
            "0.00000, 0.85892, 2.62726, 16.52701", \
            "0.00000, 0.85240, 2.59280, 14.15096", \
            "0.00000, 0.85858, 2.60221, 12.47038", \
            "0.00000, 0.92521, 2.78662, 10.23242" \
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
      value : 28.688050;
    }
    leakage_power () {
      when : "!PCB";
      value : 0.000000;
    }
    ff (IQ, IQN) {
      clocked_on : "PCB";
      next_state : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 4.5369;
      max_transition : 59.95807;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("1.75738, 6.12053, 12.41191, 41.51460, 62.40394");
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-3.02739, -10.34789, -31.17450, -62.41018, -124.89875");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 4.5621;
      max_transition : 59.95807;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("1.75806, 6.12158, 12.41110, 41.52192, 62.40528");
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-3.02784, -10.34886, -31.17559, -62.41253, -124.89759");
        }
      }
    }
    pin (PCB) {
      direction : input;
      clock : true;
      capacitance : 114.6142;
      rise_capacitance : 114.6142;
      fall_capacitance : 112.2061;
      rise_capacitance_range (17.4030, 114.6142);
      fall_capacitance_range (16.1305, 112.2061);
      min_period : 10.0000;
      max_transition : 59.03345;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (pal_energy_clock) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          values ("2.76380, 2.59829, 2.47465, 2.33777, 2.26897, 2.23828, 2.23907, 2.35385");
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
      capacitance : 2.5058;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (F) {
      direction : output;
      function : "IQ";
      max_capacitance : 100.5621;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "0.11866, 0.18586, 0.30238, 1.64243", \
            "0.10336, 0.16887, 0.29636, 1.83275", \
            "0.08977, 0.14566, 0.27257, 2.03923", \
            "0.08084, 0.12428, 0.22190, 2.40286", \
            "0.08263, 0.12229, 0.20093, 2.68826", \
            "0.08414, 0.12217, 0.19501, 2.89224", \
            "0.08547, 0.12243, 0.19273, 2.99929", \
            "0.08873, 0.12373, 0.19039, 2.79017" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "2.91006, 2.91301, 2.93003, 3.18379", \
            "4.15132, 4.13372, 4.10944, 3.22227", \
            "5.84777, 5.82606, 5.75983, 4.00120", \
            "9.79980, 9.79633, 9.76643, 6.62015", \
            "14.71689, 14.71823, 14.71739, 10.75759", \
            "21.04093, 21.04421, 21.04658, 16.62646", \
            "29.47265, 29.47907, 29.48531, 24.82762", \
            "58.99282, 58.99673, 59.01083, 54.74089" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "-0.59849, -0.56498, -0.50207, 0.17697", \
            "-0.87729, -0.84317, -0.77844, -0.12274", \
            "-1.24963, -1.21501, -1.14768, -0.51204", \
            "-2.12061, -2.08409, -2.01450, -1.37723", \
            "-3.21101, -3.17397, -3.10109, -2.45471", \
            "-4.61462, -4.57781, -4.50428, -3.84588", \
            "-6.48764, -6.45210, -6.38107, -5.70642", \
            "-13.04701, -13.01913, -12.96328, -12.23889" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "2.97975, 2.99293, 3.01583, 5.14911", \
            "4.24904, 4.26140, 4.28678, 5.39148", \
            "5.94053, 5.95361, 5.98531, 6.87762", \
            "9.88153, 9.90110, 9.93359, 10.73560", \
            "14.80315, 14.82378, 14.86538, 15.64542", \
            "21.12578, 21.14437, 21.18523, 21.97628", \
            "29.55099, 29.56348, 29.59205, 30.41654", \
            "59.02741, 59.00821, 58.97540, 59.95615" \
          );
        }
      }
      internal_power () {
        related_pin : "PCB";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "0.00000, 1.05657, 3.35273, 38.93616", \
            "0.00000, 0.98635, 3.10281, 32.38438", \
            "0.00000, 0.93492, 2.91588, 26.65363", \
            "0.00000, 0.88147, 2.71796, 20.17161", \
            "0.00000, 0.85851, 2.62626, 16.52689", \
            "0.00000, 0.85215, 2.59206, 14.15082", \
            "0.00000, 0.85811, 2.60144, 12.47027", \
            "0.00000, 0.92483, 2.78582, 10.23333" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "0.00000, 1.05657, 3.35273, 38.93616", \
            "0.00000, 0.98635, 3.10281, 32.38438", \
            "0.00000, 0.93492, 2.91588, 26.65363", \
            "0.00000, 0.88147, 2.71796, 20.17161", \
            "0.00000, 0.85851, 2.62626, 16.52689", \
            "0.00000, 0.85215, 2.59206, 14.15082", \
            "0.00000, 0.85811, 2.60144, 12.47027", \
            "0.00000, 0.92483, 2.78582, 10.23333" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 100.5621;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "0.11843, 0.18436, 0.29914, 1.64202", \
            "0.10317, 0.16784, 0.29250, 1.83223", \
            "0.08938, 0.14516, 0.26938, 2.03886", \
            "0.08062, 0.12310, 0.21964, 2.40240", \
            "0.08230, 0.12119, 0.19818, 2.68774", \
            "0.08388, 0.12098, 0.19245, 2.89137", \
            "0.08527, 0.12118, 0.18979, 2.99869", \
            "0.08784, 0.12193, 0.18688, 2.79035" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "2.90931, 2.91286, 2.93051, 3.18002", \
            "4.15086, 4.13291, 4.11025, 3.22173", \
            "5.84774, 5.82785, 5.76175, 4.00114", \
            "9.79981, 9.79630, 9.77055, 6.62066", \
            "14.71526, 14.71862, 14.71939, 10.76138", \
            "21.04087, 21.04290, 21.04814, 16.62736", \
            "29.47090, 29.47623, 29.48616, 24.82683", \
            "58.98048, 59.00120, 59.01314, 54.75519" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "-0.59855, -0.56555, -0.50362, 0.17672", \
            "-0.87735, -0.84377, -0.77999, -0.12296", \
            "-1.24970, -1.21562, -1.14915, -0.51221", \
            "-2.12067, -2.08471, -2.01590, -1.37738", \
            "-3.21108, -3.17457, -3.10239, -2.45486", \
            "-4.61466, -4.57838, -4.50556, -3.84603", \
            "-6.48769, -6.45264, -6.38234, -5.70655", \
            "-13.04716, -13.01968, -12.96461, -12.23863" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "2.98007, 2.99306, 3.01571, 5.14524", \
            "4.24935, 4.26141, 4.28670, 5.39127", \
            "5.94085, 5.95369, 5.98535, 6.87763", \
            "9.88184, 9.90112, 9.93381, 10.73566", \
            "14.80344, 14.82382, 14.86575, 15.64548", \
            "21.12611, 21.14446, 21.18552, 21.97634", \
            "29.55128, 29.56360, 29.59238, 30.41658", \
            "59.02747, 59.00824, 58.97557, 59.95807" \
          );
        }
      }
      internal_power () {
        related_pin : "PCB";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "0.00000, 1.05657, 3.35273, 38.93616", \
            "0.00000, 0.98635, 3.10281, 32.38438", \
            "0.00000, 0.93492, 2.91588, 26.65363", \
            "0.00000, 0.88147, 2.71796, 20.17161", \
            "0.00000, 0.85851, 2.62626, 16.52689", \
            "0.00000, 0.85215, 2.59206, 14.15082", \
            "0.00000, 0.85811, 2.60144, 12.47027", \
            "0.00000, 0.92483, 2.78582, 10.23333" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.56213, 9.12426, 18.24852, 100.56213");
          values ( \
            "0.00000, 1.05657, 3.35273, 38.93616", \
            "0.00000, 0.98635, 3.10281, 32.38438", \
            "0.00000, 0.93492, 2.91588, 26.65363", \
            "0.00000, 0.88147, 2.71796, 20.17161", \
            "0.00000, 0.85851, 2.62626, 16.52689", \
            "0.00000, 0.85215, 2.59206, 14.15082", \
            "0.00000, 0.85811, 2.60144, 12.47027", \
            "0.00000, 0.92483, 2.78582, 10.23333" \
          );
        }
      }
    }
  }
}
