/* acorn-chain PAL cells, corner tt: written by signoff/sim/liberty.py from
   ngspice runs (mos_tt, 27 C, 1.2 V sine power clocks). Do not edit: regenerate.
   netlist(s): build/pex/pal_buf_p0/pal_buf_p0.pex.spice, build/pex/pal_buf_p1/pal_buf_p1.pex.spice
   index_1: own power-clock 10-90 % transition (ns) = 0.29517 / f, f = 50, 35, 20, 10 MHz
   index_2: total output load (fF) = C_fanout 7.3147 (largest A/AB pin capacitance, one PAL
            stage, always present in characterization) + 0, 1, 2, 5 fF grounded
   delay: own clock 50 % -> output 50 %; transition: 2 x (50 <-> 90 %), i.e. 10-90 % equivalent
   area: pal_buf_p0: LEF SIZE, pal_buf_p1: LEF SIZE */
library (acorn_pal_tt) {
  comment : "acorn-chain PAL cells (pass-transistor adiabatic logic), power-clocked by PC/PCB";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_transition : 29.51672;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (tt_1p2V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p2V_27C;
  lu_table_template (pal_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
    index_2 ("7.31470, 8.31470, 9.31470, 12.31470");
  }
  cell (pal_buf_p0) {
    area : 58.0608;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "PC";
      next_state : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 7.3147;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AB) {
      direction : input;
      capacitance : 7.3100;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 22.3668;
      min_period : 20.0000;
      max_transition : 29.51672;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PCB) {
      direction : input;
      clock : true;
      capacitance : 1.5308;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (F) {
      direction : output;
      function : "IQ";
      max_capacitance : 12.3147;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("7.31470, 8.31470, 9.31470, 12.31470");
          values ( \
            "1.47815, 1.60879, 1.72605, 2.06206", \
            "1.81689, 2.00378, 2.16456, 2.56584", \
            "2.39206, 2.70675, 2.97781, 3.61304", \
            "3.09046, 3.65428, 4.14331, 5.30412" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("7.31470, 8.31470, 9.31470, 12.31470");
          values ( \
            "4.10915, 3.71520, 3.29037, 2.53470", \
            "6.48024, 5.94010, 5.46325, 4.13459", \
            "12.82213, 11.94522, 11.17770, 9.36430", \
            "28.34912, 27.14548, 25.84089, 22.60237" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("7.31470, 8.31470, 9.31470, 12.31470");
          values ( \
            "2.75039, 2.75410, 2.77252, 2.86332", \
            "3.63714, 3.65810, 3.69141, 3.81304", \
            "5.76880, 5.83197, 5.89752, 6.08925", \
            "10.48745, 10.61164, 10.72701, 11.04077" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("7.31470, 8.31470, 9.31470, 12.31470");
          values ( \
            "11.19799, 11.17466, 11.17947, 11.25567", \
            "15.50584, 15.51849, 15.55491, 15.69934", \
            "26.10117, 26.20048, 26.30368, 26.59830", \
            "50.30389, 50.52709, 50.73196, 51.27954" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 12.3147;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("7.31470, 8.31470, 9.31470, 12.31470");
          values ( \
            "1.57862, 1.71778, 1.85960, 2.34011", \
            "1.94519, 2.11453, 2.26476, 2.70927", \
            "2.58426, 2.88280, 3.14082, 3.74720", \
            "3.38543, 3.93036, 4.40420, 5.52759" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("7.31470, 8.31470, 9.31470, 12.31470");
          values ( \
            "4.28141, 3.83335, 3.36199, 2.44985", \
            "6.71085, 6.12599, 5.60790, 4.12556", \
            "13.17698, 12.27484, 11.46656, 9.53694", \
            "28.66313, 27.68580, 26.41191, 23.02600" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("7.31470, 8.31470, 9.31470, 12.31470");
          values ( \
            "2.62744, 2.67031, 2.71379, 2.89698", \
            "3.53431, 3.58680, 3.63908, 3.79552", \
            "5.70880, 5.78252, 5.85493, 6.06157", \
            "10.45020, 10.56938, 10.68052, 10.99470" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("7.31470, 8.31470, 9.31470, 12.31470");
          values ( \
            "10.95015, 11.00466, 11.05904, 11.20496", \
            "15.29878, 15.37414, 15.44806, 15.64711", \
            "25.98023, 26.10042, 26.21708, 26.54061", \
            "50.22882, 50.44181, 50.63806, 51.18608" \
          );
        }
      }
    }
  }
  cell (pal_buf_p1) {
    area : 58.0608;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "PCB";
      next_state : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 7.3100;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AB) {
      direction : input;
      capacitance : 7.3147;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PCB) {
      direction : input;
      clock : true;
      capacitance : 22.3668;
      min_period : 20.0000;
      max_transition : 29.51672;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 1.5308;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (F) {
      direction : output;
      function : "IQ";
      max_capacitance : 12.3147;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("7.31470, 8.31470, 9.31470, 12.31470");
          values ( \
            "1.61044, 1.72148, 1.82920, 2.20196", \
            "1.99293, 2.15320, 2.29971, 2.68901", \
            "2.66361, 2.94999, 3.19891, 3.79356", \
            "3.51442, 4.04216, 4.50207, 5.60540" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("7.31470, 8.31470, 9.31470, 12.31470");
          values ( \
            "4.29140, 3.84979, 3.39668, 2.45877", \
            "6.71700, 6.13453, 5.62036, 4.16717", \
            "13.17976, 12.27917, 11.47252, 9.55052", \
            "28.66350, 27.68710, 26.41430, 23.03136" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("7.31470, 8.31470, 9.31470, 12.31470");
          values ( \
            "2.62821, 2.67105, 2.71460, 2.87476", \
            "3.53465, 3.58723, 3.63959, 3.79324", \
            "5.70891, 5.78273, 5.85522, 6.06208", \
            "10.45022, 10.56946, 10.68066, 10.99502" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("7.31470, 8.31470, 9.31470, 12.31470");
          values ( \
            "10.95133, 11.00562, 11.05988, 11.20575", \
            "15.29925, 15.37470, 15.44863, 15.64752", \
            "25.98040, 26.10074, 26.21751, 26.54116", \
            "50.22890, 50.44197, 50.63832, 51.18661" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 12.3147;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("7.31470, 8.31470, 9.31470, 12.31470");
          values ( \
            "1.44529, 1.58874, 1.74015, 2.14352", \
            "1.77288, 1.96642, 2.12996, 2.56653", \
            "2.33139, 2.65202, 2.92991, 3.57742", \
            "3.02105, 3.59514, 4.09153, 5.26923" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("7.31470, 8.31470, 9.31470, 12.31470");
          values ( \
            "4.10506, 3.70705, 3.26977, 2.53769", \
            "6.47748, 5.93550, 5.45605, 4.10867", \
            "12.82081, 11.94297, 11.17430, 9.35635", \
            "28.34881, 27.14480, 25.83971, 22.59990" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("7.31470, 8.31470, 9.31470, 12.31470");
          values ( \
            "2.75048, 2.75405, 2.77235, 2.87128", \
            "3.63717, 3.65805, 3.69129, 3.81260", \
            "5.76875, 5.83192, 5.89745, 6.08906", \
            "10.48743, 10.61165, 10.72702, 11.04072" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("7.31470, 8.31470, 9.31470, 12.31470");
          values ( \
            "11.19833, 11.17488, 11.17965, 11.25664", \
            "15.50600, 15.51856, 15.55494, 15.69950", \
            "26.10110, 26.20043, 26.30362, 26.59818", \
            "50.30382, 50.52708, 50.73197, 51.27949" \
          );
        }
      }
    }
  }
}
