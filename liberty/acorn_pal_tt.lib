/* acorn-chain PAL cells, corner tt: written by signoff/sim/liberty.py from
   ngspice runs (mos_tt, 27 C, 1.2 V sine power clocks). Do not edit: regenerate.
   netlist(s): build/pex/pal_buf_p0/pal_buf_p0.pex.spice, build/pex/pal_buf_p1/pal_buf_p1.pex.spice
   index_1: own power-clock 10-90 % transition (ns) = 0.29517 / f, f = 50, 35, 20, 10 MHz
   index_2: total output load (fF) = C_fanout 4.3742 (largest A/AB pin capacitance, one PAL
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
    index_2 ("4.37420, 5.37420, 6.37420, 9.37420");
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
    ff (IQ, IQN) {
      clocked_on : "PC";
      next_state : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 4.3742;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AB) {
      direction : input;
      capacitance : 4.3417;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 17.3033;
      min_period : 20.0000;
      max_transition : 29.51672;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PCB) {
      direction : input;
      clock : true;
      capacitance : 2.5057;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (F) {
      direction : output;
      function : "IQ";
      max_capacitance : 9.3742;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.37420, 5.37420, 6.37420, 9.37420");
          values ( \
            "0.27129, 0.34007, 0.40398, 0.57503", \
            "0.23802, 0.31220, 0.38568, 0.59055", \
            "0.17306, 0.23409, 0.30404, 0.53692", \
            "0.16284, 0.20396, 0.24647, 0.39562" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.37420, 5.37420, 6.37420, 9.37420");
          values ( \
            "5.61704, 5.49339, 5.38113, 5.09212", \
            "8.16702, 8.03159, 7.89989, 7.53789", \
            "14.61585, 14.51246, 14.38958, 13.97490", \
            "29.38691, 29.32077, 29.25329, 29.01408" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.37420, 5.37420, 6.37420, 9.37420");
          values ( \
            "0.19432, 0.23454, 0.27688, 0.44910", \
            "0.28329, 0.35668, 0.43489, 0.67748", \
            "0.90718, 0.98386, 1.06790, 1.36627", \
            "1.82522, 1.93031, 2.04962, 2.44839" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.37420, 5.37420, 6.37420, 9.37420");
          values ( \
            "6.14839, 6.21325, 6.28220, 6.57904", \
            "8.85387, 8.98504, 9.12541, 9.56256", \
            "16.42482, 16.56119, 16.71309, 17.26173", \
            "33.02199, 33.21263, 33.43834, 34.18124" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 9.3742;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.37420, 5.37420, 6.37420, 9.37420");
          values ( \
            "0.27207, 0.34087, 0.40484, 0.57594", \
            "0.23878, 0.31306, 0.38658, 0.59164", \
            "0.17374, 0.23491, 0.30500, 0.53814", \
            "0.16354, 0.20471, 0.24724, 0.39669" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.37420, 5.37420, 6.37420, 9.37420");
          values ( \
            "5.61327, 5.48998, 5.37787, 5.09038", \
            "8.16292, 8.02777, 7.89677, 7.53870", \
            "14.61415, 14.50969, 14.38751, 13.97557", \
            "29.38704, 29.32074, 29.25286, 29.01330" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.37420, 5.37420, 6.37420, 9.37420");
          values ( \
            "0.19450, 0.23466, 0.27679, 0.44905", \
            "0.28329, 0.35650, 0.43457, 0.67776", \
            "0.91439, 0.98862, 1.07186, 1.37288", \
            "1.83492, 1.94778, 2.06173, 2.46129" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.37420, 5.37420, 6.37420, 9.37420");
          values ( \
            "6.14796, 6.21265, 6.28123, 6.57834", \
            "8.85306, 8.98389, 9.12404, 9.56225", \
            "16.43739, 16.57021, 16.72080, 17.27392", \
            "33.04141, 33.25089, 33.46224, 34.20627" \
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
    ff (IQ, IQN) {
      clocked_on : "PCB";
      next_state : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 4.3417;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AB) {
      direction : input;
      capacitance : 4.3742;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PCB) {
      direction : input;
      clock : true;
      capacitance : 17.3033;
      min_period : 20.0000;
      max_transition : 29.51672;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 2.5057;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (F) {
      direction : output;
      function : "IQ";
      max_capacitance : 9.3742;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.37420, 5.37420, 6.37420, 9.37420");
          values ( \
            "0.27207, 0.34087, 0.40484, 0.57594", \
            "0.23878, 0.31306, 0.38658, 0.59164", \
            "0.17374, 0.23491, 0.30500, 0.53814", \
            "0.16354, 0.20471, 0.24724, 0.39669" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.37420, 5.37420, 6.37420, 9.37420");
          values ( \
            "5.61689, 5.49308, 5.38063, 5.09244", \
            "8.16640, 8.03107, 7.89851, 7.53680", \
            "14.61543, 14.51158, 14.38846, 13.97314", \
            "29.38707, 29.32069, 29.25278, 29.01307" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.37420, 5.37420, 6.37420, 9.37420");
          values ( \
            "0.19450, 0.23466, 0.27679, 0.44905", \
            "0.28329, 0.35650, 0.43462, 0.67777", \
            "0.91439, 0.98862, 1.07186, 1.37288", \
            "1.83494, 1.94781, 2.06184, 2.46129" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.37420, 5.37420, 6.37420, 9.37420");
          values ( \
            "6.14796, 6.21265, 6.28123, 6.57834", \
            "8.85307, 8.98389, 9.12413, 9.56226", \
            "16.43739, 16.57021, 16.72080, 17.27392", \
            "33.04143, 33.25092, 33.46241, 34.20627" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 9.3742;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.37420, 5.37420, 6.37420, 9.37420");
          values ( \
            "0.27129, 0.34007, 0.40398, 0.57503", \
            "0.23802, 0.31220, 0.38568, 0.59055", \
            "0.17306, 0.23409, 0.30404, 0.53692", \
            "0.16284, 0.20396, 0.24647, 0.39562" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.37420, 5.37420, 6.37420, 9.37420");
          values ( \
            "5.61341, 5.49025, 5.37840, 5.09008", \
            "8.16354, 8.02828, 7.89804, 7.54000", \
            "14.61457, 14.51059, 14.38867, 13.97734", \
            "29.38687, 29.32080, 29.25337, 29.01432" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.37420, 5.37420, 6.37420, 9.37420");
          values ( \
            "0.19432, 0.23454, 0.27688, 0.44910", \
            "0.28329, 0.35668, 0.43488, 0.67748", \
            "0.90718, 0.98386, 1.06790, 1.36627", \
            "1.82511, 1.93031, 2.04951, 2.44839" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.37420, 5.37420, 6.37420, 9.37420");
          values ( \
            "6.14839, 6.21325, 6.28220, 6.57904", \
            "8.85388, 8.98504, 9.12541, 9.56256", \
            "16.42474, 16.56119, 16.71309, 17.26173", \
            "33.02176, 33.21262, 33.43813, 34.18124" \
          );
        }
      }
    }
  }
}
