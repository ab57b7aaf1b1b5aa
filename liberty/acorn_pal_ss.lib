/* acorn-chain PAL cells, corner ss: written by signoff/sim/liberty.py from
   ngspice runs (mos_ss, 27 C, 1.2 V sine power clocks). Do not edit: regenerate.
   netlist(s): build/pex/pal_buf_p0/pal_buf_p0.pex.spice, build/pex/pal_buf_p1/pal_buf_p1.pex.spice
   index_1: own power-clock 10-90 % transition (ns) = 0.29517 / f, f = 10, 7.5, 5, 2.5 MHz
   index_2: total output load (fF) = C_fanout 4.3075 (largest A/AB pin capacitance, one PAL
            stage, always present in characterization) + 0, 1, 2, 5 fF grounded
   delay: own clock 50 % -> output 50 %; transition: 2 x (50 <-> 90 %), i.e. 10-90 % equivalent
   area: pal_buf_p0: LEF SIZE, pal_buf_p1: LEF SIZE */
library (acorn_pal_ss) {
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
  default_max_transition : 118.06689;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (ss_1p2V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : ss_1p2V_27C;
  lu_table_template (pal_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
    index_2 ("4.30750, 5.30750, 6.30750, 9.30750");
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
      capacitance : 4.3075;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AB) {
      direction : input;
      capacitance : 4.2740;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 17.1074;
      min_period : 100.0000;
      max_transition : 118.06689;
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
      max_capacitance : 9.3075;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("4.30750, 5.30750, 6.30750, 9.30750");
          values ( \
            "0.96693, 1.21063, 1.43633, 2.02369", \
            "0.84586, 1.12705, 1.39666, 2.10654", \
            "0.56355, 0.85706, 1.16672, 2.05047", \
            "0.41045, 0.52823, 0.66373, 1.33353" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("4.30750, 5.30750, 6.30750, 9.30750");
          values ( \
            "27.88560, 27.41506, 26.98730, 25.87709", \
            "37.99302, 37.45258, 36.94253, 35.58305", \
            "58.25494, 57.71122, 57.12233, 55.43875", \
            "117.55390, 117.34176, 117.12146, 115.95303" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("4.30750, 5.30750, 6.30750, 9.30750");
          values ( \
            "0.45804, 0.56810, 0.67535, 1.04041", \
            "0.78658, 1.04260, 1.30148, 2.04825", \
            "18.39389, 18.37699, 18.39187, 18.39994", \
            "33.97324, 33.96810, 33.97989, 34.01266" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("4.30750, 5.30750, 6.30750, 9.30750");
          values ( \
            "30.24592, 30.44689, 30.64242, 31.31338", \
            "40.74108, 41.23344, 41.73297, 43.16718", \
            "95.63294, 95.58043, 95.59108, 95.54757", \
            "185.82417, 185.79672, 185.80035, 185.81049" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 9.3075;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("4.30750, 5.30750, 6.30750, 9.30750");
          values ( \
            "0.97016, 1.21405, 1.44004, 2.02706", \
            "0.84927, 1.13100, 1.40072, 2.11070", \
            "0.56678, 0.86112, 1.17215, 2.05588", \
            "0.41294, 0.53066, 0.66767, 1.34175" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("4.30750, 5.30750, 6.30750, 9.30750");
          values ( \
            "27.88173, 27.41699, 26.98832, 25.87621", \
            "37.99392, 37.45447, 36.94323, 35.58199", \
            "58.25623, 57.71194, 57.12153, 55.43728", \
            "117.54974, 117.34038, 117.11632, 115.95583" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("4.30750, 5.30750, 6.30750, 9.30750");
          values ( \
            "0.46416, 0.56887, 0.67620, 1.04097", \
            "0.78072, 1.03087, 1.29611, 2.03016", \
            "18.41096, 18.40874, 18.40256, 18.41890", \
            "33.98546, 33.98414, 33.99738, 34.02171" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("4.30750, 5.30750, 6.30750, 9.30750");
          values ( \
            "30.25601, 30.44735, 30.64294, 31.31340", \
            "40.72783, 41.20926, 41.72105, 43.12994", \
            "95.66541, 95.64193, 95.61804, 95.58433", \
            "185.85011, 185.82750, 185.83530, 185.82458" \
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
      capacitance : 4.2740;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AB) {
      direction : input;
      capacitance : 4.3075;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PCB) {
      direction : input;
      clock : true;
      capacitance : 17.1074;
      min_period : 100.0000;
      max_transition : 118.06689;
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
      max_capacitance : 9.3075;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("4.30750, 5.30750, 6.30750, 9.30750");
          values ( \
            "0.97016, 1.21405, 1.44004, 2.02706", \
            "0.84927, 1.13099, 1.40073, 2.11071", \
            "0.56678, 0.86112, 1.17215, 2.05588", \
            "0.41294, 0.53066, 0.66767, 1.34175" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("4.30750, 5.30750, 6.30750, 9.30750");
          values ( \
            "27.88025, 27.41106, 26.98190, 25.87183", \
            "37.98711, 37.44687, 36.93620, 35.57690", \
            "58.24905, 57.70485, 57.11458, 55.43111", \
            "117.54887, 117.33905, 117.11705, 115.94794" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("4.30750, 5.30750, 6.30750, 9.30750");
          values ( \
            "0.46416, 0.56887, 0.67620, 1.04097", \
            "0.78126, 1.03089, 1.29617, 2.03593", \
            "18.41096, 18.40873, 18.40256, 18.41893", \
            "33.98846, 33.98414, 33.99738, 34.02171" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("4.30750, 5.30750, 6.30750, 9.30750");
          values ( \
            "30.25601, 30.44735, 30.64294, 31.31340", \
            "40.72899, 41.20930, 41.72118, 43.14143", \
            "95.66541, 95.64191, 95.61131, 95.58438", \
            "185.86045, 185.82750, 185.83530, 185.82458" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 9.3075;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("4.30750, 5.30750, 6.30750, 9.30750");
          values ( \
            "0.96693, 1.21063, 1.43633, 2.02369", \
            "0.84586, 1.12705, 1.39666, 2.10654", \
            "0.56355, 0.85706, 1.16672, 2.05047", \
            "0.41045, 0.52823, 0.66373, 1.33353" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("4.30750, 5.30750, 6.30750, 9.30750");
          values ( \
            "27.88632, 27.42191, 26.99314, 25.88207", \
            "37.99909, 37.46020, 36.94959, 35.58773", \
            "58.26054, 57.71833, 57.12852, 55.44456", \
            "117.55560, 117.34288, 117.11841, 115.96256" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("4.30750, 5.30750, 6.30750, 9.30750");
          values ( \
            "0.45805, 0.56810, 0.67535, 1.04041", \
            "0.78659, 1.04260, 1.30147, 2.04825", \
            "18.39389, 18.38804, 18.39187, 18.39994", \
            "33.97324, 33.96806, 33.97989, 34.01335" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("4.30750, 5.30750, 6.30750, 9.30750");
          values ( \
            "30.24593, 30.44689, 30.64242, 31.31338", \
            "40.74110, 41.23343, 41.73296, 43.16718", \
            "95.63295, 95.61145, 95.59109, 95.54756", \
            "185.82417, 185.79664, 185.80035, 185.81207" \
          );
        }
      }
    }
  }
}
