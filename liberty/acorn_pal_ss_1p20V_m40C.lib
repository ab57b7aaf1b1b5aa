/* acorn-chain PAL cells, corner ss_1p20V_m40C: written by signoff/sim/liberty.py from our own
   ngspice runs (mos_ss, -40 C, 1.2 V sine power clocks, the extracted cells).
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
library (acorn_pal_ss_1p20V_m40C) {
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
  default_max_transition : 60.51314;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (ss_1p20V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.2;
  }
  default_operating_conditions : ss_1p20V_m40C;
  lu_table_template (pal_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
    index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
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
    index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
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
      value : 2.849787;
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
      capacitance : 4.2933;
      max_transition : 60.51314;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("1.96342, 5.22708, 17.08380, 60.25314, 186.09078");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-0.69238, -3.08129, -16.98844, -102.20999, -311.91347");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 4.2594;
      max_transition : 60.51314;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("1.96201, 5.21870, 17.06631, 60.38623, 186.02154");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-0.69258, -3.07835, -16.98211, -102.26173, -311.86256");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 69.1190;
      rise_capacitance : 69.1190;
      fall_capacitance : 67.9041;
      rise_capacitance_range (17.0098, 69.1190);
      fall_capacitance_range (15.6179, 67.9041);
      min_period : 9.4574;
      max_transition : 59.03345;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (pal_energy_clock) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          values ("3.52717, 3.28338, 3.09202, 2.86032, 2.71828, 2.61921, 2.54263, 2.41382");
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
      capacitance : 2.5063;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (F) {
      direction : output;
      function : "IQ";
      max_capacitance : 56.2933;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "0.57640, 0.67883, 0.82908, 1.82942", \
            "0.70887, 0.83448, 1.01734, 2.17309", \
            "0.85653, 1.01023, 1.23246, 2.59395", \
            "1.12748, 1.33678, 1.63979, 3.45553", \
            "1.37905, 1.64836, 2.03941, 4.36397", \
            "1.61409, 1.95792, 2.44911, 5.36415", \
            "1.84239, 2.26281, 2.87680, 6.51146", \
            "2.15058, 2.82286, 3.80269, 9.64043" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "2.28802, 2.33346, 2.42638, 2.67881", \
            "3.24116, 3.22441, 3.25163, 2.69835", \
            "4.52102, 4.43860, 4.38816, 3.21412", \
            "7.78761, 7.51844, 7.23348, 4.82076", \
            "12.21222, 11.80024, 11.25219, 7.43189", \
            "18.07108, 17.54009, 16.80789, 11.56475", \
            "26.10123, 25.41658, 24.45265, 17.67210", \
            "55.05574, 53.99724, 52.38281, 40.97370" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "-0.56660, -0.51857, -0.42796, 0.22300", \
            "-0.84537, -0.79881, -0.71252, -0.07052", \
            "-1.21802, -1.17285, -1.08940, -0.45385", \
            "-2.08909, -2.04575, -1.96611, -1.31638", \
            "-3.17903, -3.13702, -3.05958, -2.39296", \
            "-4.58104, -4.53990, -4.46435, -3.78204", \
            "-6.45092, -6.41036, -6.33592, -5.64024", \
            "-12.99747, -12.95763, -12.88388, -12.16765" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "3.00542, 3.02457, 3.06819, 5.21594", \
            "4.26895, 4.28135, 4.30478, 5.76436", \
            "5.95664, 5.96121, 5.97020, 7.30873", \
            "9.89481, 9.89126, 9.88393, 11.19826", \
            "14.81686, 14.80955, 14.79195, 16.12351", \
            "21.14469, 21.13518, 21.11274, 22.47505", \
            "29.58112, 29.57036, 29.54589, 30.92803", \
            "59.10504, 59.09359, 59.06977, 60.51231" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "0.00000, 1.32752, 4.25293, 22.07757", \
            "0.00000, 1.22309, 3.88306, 19.59277", \
            "0.00000, 1.14198, 3.59247, 17.17666", \
            "0.00000, 1.04519, 3.24960, 14.05658", \
            "0.00000, 0.98690, 3.04450, 12.06588", \
            "0.00000, 0.94691, 2.90393, 10.63773", \
            "0.00000, 0.91811, 2.80111, 9.53155", \
            "0.00000, 0.87530, 2.65731, 7.84979" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "0.00000, 1.32752, 4.25293, 22.07757", \
            "0.00000, 1.22309, 3.88306, 19.59277", \
            "0.00000, 1.14198, 3.59247, 17.17666", \
            "0.00000, 1.04519, 3.24960, 14.05658", \
            "0.00000, 0.98690, 3.04450, 12.06588", \
            "0.00000, 0.94691, 2.90393, 10.63773", \
            "0.00000, 0.91811, 2.80111, 9.53155", \
            "0.00000, 0.87530, 2.65731, 7.84979" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 56.2933;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "0.57738, 0.68176, 0.83542, 1.83037", \
            "0.71024, 0.83808, 1.02482, 2.17414", \
            "0.85803, 1.01451, 1.24139, 2.59491", \
            "1.12952, 1.34258, 1.65180, 3.45663", \
            "1.37989, 1.65663, 2.05560, 4.36490", \
            "1.61827, 1.96621, 2.46772, 5.36452", \
            "1.83891, 2.27193, 2.90042, 6.51246", \
            "2.13243, 2.84427, 3.82890, 9.64332" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "2.29017, 2.33428, 2.42734, 2.68236", \
            "3.24158, 3.22448, 3.24975, 2.69972", \
            "4.52057, 4.43651, 4.38344, 3.21563", \
            "7.78480, 7.50759, 7.22302, 4.81867", \
            "12.21089, 11.78618, 11.23089, 7.43139", \
            "18.06620, 17.52442, 16.77810, 11.56057", \
            "26.09636, 25.39237, 24.42307, 17.66948", \
            "55.05027, 53.96849, 52.30822, 40.96860" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "-0.56599, -0.51702, -0.42464, 0.22393", \
            "-0.84472, -0.79718, -0.70885, -0.06974", \
            "-1.21733, -1.17115, -1.08585, -0.45321", \
            "-2.08836, -2.04392, -1.96239, -1.31580", \
            "-3.17826, -3.13513, -3.05564, -2.39240", \
            "-4.58024, -4.53794, -4.46040, -3.78146", \
            "-6.45010, -6.40835, -6.33187, -5.63966", \
            "-12.99656, -12.95558, -12.87983, -12.16705" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "3.00592, 3.02574, 3.07031, 5.22238", \
            "4.26953, 4.28259, 4.30784, 5.76604", \
            "5.95723, 5.96264, 5.97303, 7.30976", \
            "9.89551, 9.89282, 9.88699, 11.19907", \
            "14.81766, 14.81126, 14.79523, 16.12425", \
            "21.14556, 21.13708, 21.11618, 22.47585", \
            "29.58203, 29.57243, 29.54956, 30.92885", \
            "59.10619, 59.09579, 59.07361, 60.51314" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "0.00000, 1.32752, 4.25293, 22.07757", \
            "0.00000, 1.22309, 3.88306, 19.59277", \
            "0.00000, 1.14198, 3.59247, 17.17666", \
            "0.00000, 1.04519, 3.24960, 14.05658", \
            "0.00000, 0.98690, 3.04450, 12.06588", \
            "0.00000, 0.94691, 2.90393, 10.63773", \
            "0.00000, 0.91811, 2.80111, 9.53155", \
            "0.00000, 0.87530, 2.65731, 7.84979" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "0.00000, 1.32752, 4.25293, 22.07757", \
            "0.00000, 1.22309, 3.88306, 19.59277", \
            "0.00000, 1.14198, 3.59247, 17.17666", \
            "0.00000, 1.04519, 3.24960, 14.05658", \
            "0.00000, 0.98690, 3.04450, 12.06588", \
            "0.00000, 0.94691, 2.90393, 10.63773", \
            "0.00000, 0.91811, 2.80111, 9.53155", \
            "0.00000, 0.87530, 2.65731, 7.84979" \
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
      value : 2.849787;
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
      capacitance : 4.2675;
      max_transition : 60.51231;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("1.96232, 5.21808, 17.05861, 60.36830, 186.04400");
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-0.69317, -3.08169, -16.99056, -102.18480, -124.38596");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 4.2933;
      max_transition : 60.51231;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : setup_rising;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("1.96341, 5.22386, 17.08368, 60.28505, 186.04043");
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : hold_falling;
        rise_constraint (pal_window) {
          index_1 ("2.95167, 9.83891, 29.51672, 98.38908, 295.16724");
          values ("-0.69274, -3.07970, -16.99349, -102.23285, -124.40509");
        }
      }
    }
    pin (PCB) {
      direction : input;
      clock : true;
      capacitance : 69.1190;
      rise_capacitance : 69.1190;
      fall_capacitance : 67.9041;
      rise_capacitance_range (17.0102, 69.1190);
      fall_capacitance_range (15.6180, 67.9041);
      min_period : 9.4574;
      max_transition : 59.03345;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (pal_energy_clock) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          values ("3.53037, 3.28679, 3.09537, 2.86364, 2.72183, 2.62240, 2.54603, 2.41752");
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
      capacitance : 2.5063;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (F) {
      direction : output;
      function : "IQ";
      max_capacitance : 56.2933;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "0.57672, 0.68156, 0.83564, 1.83020", \
            "0.70939, 0.83762, 1.02506, 2.17396", \
            "0.85733, 1.01428, 1.24165, 2.59482", \
            "1.12763, 1.34243, 1.65223, 3.45721", \
            "1.38056, 1.65572, 2.05623, 4.36571", \
            "1.61742, 1.96700, 2.46767, 5.36568", \
            "1.84364, 2.27736, 2.90317, 6.51483", \
            "2.18221, 2.82934, 3.83595, 9.64280" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "2.29114, 2.33429, 2.42736, 2.68236", \
            "3.24158, 3.22448, 3.24974, 2.69972", \
            "4.52058, 4.43651, 4.38345, 3.21563", \
            "7.78476, 7.50763, 7.22050, 4.81864", \
            "12.21089, 11.78613, 11.23084, 7.43139", \
            "18.06620, 17.52442, 16.77815, 11.56057", \
            "26.09643, 25.39376, 24.42393, 17.66948", \
            "55.05030, 53.96850, 52.30777, 40.96860" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "-0.56682, -0.51769, -0.42480, 0.22316", \
            "-0.84562, -0.79784, -0.70904, -0.07037", \
            "-1.21824, -1.17181, -1.08608, -0.45376", \
            "-2.08927, -2.04461, -1.96265, -1.31632", \
            "-3.17917, -3.13579, -3.05592, -2.39291", \
            "-4.58114, -4.53858, -4.46074, -3.78198", \
            "-6.45098, -6.40901, -6.33206, -5.64017", \
            "-12.99738, -12.95609, -12.88012, -12.16758" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "3.00410, 3.02421, 3.06991, 5.21975", \
            "4.26754, 4.28109, 4.30740, 5.76424", \
            "5.95524, 5.96116, 5.97251, 7.30821", \
            "9.89348, 9.89129, 9.88639, 11.19765", \
            "14.81561, 14.80980, 14.79461, 16.12288", \
            "21.14351, 21.13566, 21.11541, 22.47445", \
            "29.58003, 29.57094, 29.54916, 30.92746", \
            "59.10427, 59.09464, 59.07297, 60.51171" \
          );
        }
      }
      internal_power () {
        related_pin : "PCB";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "0.00000, 1.32688, 4.25144, 22.07683", \
            "0.00000, 1.22238, 3.88151, 19.59232", \
            "0.00000, 1.14128, 3.59104, 17.17644", \
            "0.00000, 1.04462, 3.24831, 14.05638", \
            "0.00000, 0.98631, 3.04320, 12.06557", \
            "0.00000, 0.94659, 2.90269, 10.63737", \
            "0.00000, 0.91773, 2.80022, 9.53148", \
            "0.00000, 0.87443, 2.65610, 7.84958" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "0.00000, 1.32688, 4.25144, 22.07683", \
            "0.00000, 1.22238, 3.88151, 19.59232", \
            "0.00000, 1.14128, 3.59104, 17.17644", \
            "0.00000, 1.04462, 3.24831, 14.05638", \
            "0.00000, 0.98631, 3.04320, 12.06557", \
            "0.00000, 0.94659, 2.90269, 10.63737", \
            "0.00000, 0.91773, 2.80022, 9.53148", \
            "0.00000, 0.87443, 2.65610, 7.84958" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 56.2933;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "0.57640, 0.67883, 0.82908, 1.82942", \
            "0.70887, 0.83448, 1.01734, 2.17308", \
            "0.85653, 1.01023, 1.23246, 2.59395", \
            "1.12748, 1.33678, 1.63979, 3.45553", \
            "1.37905, 1.64836, 2.03941, 4.36397", \
            "1.61409, 1.95792, 2.44911, 5.36415", \
            "1.84239, 2.26115, 2.87680, 6.51145", \
            "2.15056, 2.82285, 3.80269, 9.64043" \
          );
        }
        rise_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "2.28802, 2.33352, 2.42617, 2.67882", \
            "3.24113, 3.22446, 3.25156, 2.69834", \
            "4.52078, 4.43858, 4.38758, 3.21491", \
            "7.78658, 7.51838, 7.23342, 4.81946", \
            "12.21213, 11.80035, 11.25222, 7.43137", \
            "18.07078, 17.54037, 16.80784, 11.56659", \
            "26.10080, 25.41350, 24.46095, 17.67142", \
            "55.06751, 53.98891, 52.37740, 40.97214" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "-0.56661, -0.51857, -0.42796, 0.22300", \
            "-0.84537, -0.79881, -0.71231, -0.07052", \
            "-1.21802, -1.17285, -1.08940, -0.45385", \
            "-2.08909, -2.04575, -1.96611, -1.31638", \
            "-3.17903, -3.13702, -3.05958, -2.39296", \
            "-4.58104, -4.53990, -4.46436, -3.78204", \
            "-6.45092, -6.41036, -6.33592, -5.64024", \
            "-12.99747, -12.95763, -12.88388, -12.16765" \
          );
        }
        fall_transition (pal_delay) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "3.00542, 3.02457, 3.06819, 5.21594", \
            "4.26895, 4.28135, 4.30543, 5.76436", \
            "5.95664, 5.96121, 5.97020, 7.30873", \
            "9.89481, 9.89126, 9.88393, 11.19826", \
            "14.81686, 14.80954, 14.79195, 16.12351", \
            "21.14469, 21.13518, 21.11274, 22.47505", \
            "29.58112, 29.57036, 29.54589, 30.92803", \
            "59.10504, 59.09359, 59.06977, 60.51231" \
          );
        }
      }
      internal_power () {
        related_pin : "PCB";
        rise_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "0.00000, 1.32688, 4.25144, 22.07683", \
            "0.00000, 1.22238, 3.88151, 19.59232", \
            "0.00000, 1.14128, 3.59104, 17.17644", \
            "0.00000, 1.04462, 3.24831, 14.05638", \
            "0.00000, 0.98631, 3.04320, 12.06557", \
            "0.00000, 0.94659, 2.90269, 10.63737", \
            "0.00000, 0.91773, 2.80022, 9.53148", \
            "0.00000, 0.87443, 2.65610, 7.84958" \
          );
        }
        fall_power (pal_energy_load) {
          index_1 ("2.95167, 4.21667, 5.90334, 9.83891, 14.75836, 21.08337, 29.51672, 59.03345");
          index_2 ("4.29326, 8.58652, 17.17304, 56.29326");
          values ( \
            "0.00000, 1.32688, 4.25144, 22.07683", \
            "0.00000, 1.22238, 3.88151, 19.59232", \
            "0.00000, 1.14128, 3.59104, 17.17644", \
            "0.00000, 1.04462, 3.24831, 14.05638", \
            "0.00000, 0.98631, 3.04320, 12.06557", \
            "0.00000, 0.94659, 2.90269, 10.63737", \
            "0.00000, 0.91773, 2.80022, 9.53148", \
            "0.00000, 0.87443, 2.65610, 7.84958" \
          );
        }
      }
    }
  }
}
