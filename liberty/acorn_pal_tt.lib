/* acorn-chain PAL cells, corner tt: written by signoff/sim/liberty.py from
   ngspice runs (mos_tt, 25 C, 1.2 V sine power clocks). Do not edit: regenerate.
   netlist(s): cells/pal_buf/pal_buf.cdl
   index_1: own power-clock 10-90 % transition (ns) = 0.29517 / f, f = 50, 35, 20, 10 MHz
   index_2: total output load (fF) = C_fanout 4.2249 (largest A/AB pin capacitance, one PAL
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
  nom_temperature : 25;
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
  operating_conditions (tt_1p2V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p2V_25C;
  lu_table_template (pal_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
    index_2 ("4.22490, 5.22490, 6.22490, 9.22490");
  }
  cell (pal_buf_p0) {
    area : 50.8032;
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
      capacitance : 4.2249;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AB) {
      direction : input;
      capacitance : 4.2249;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 11.3811;
      min_period : 20.0000;
      max_transition : 29.51672;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PCB) {
      direction : input;
      clock : true;
      capacitance : 0.0000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (F) {
      direction : output;
      function : "IQ";
      max_capacitance : 9.2249;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.22490, 5.22490, 6.22490, 9.22490");
          values ( \
            "1.05165, 1.30374, 1.50215, 2.03481", \
            "1.22288, 1.56199, 1.83148, 2.41446", \
            "1.46881, 2.00362, 2.42819, 3.33636", \
            "1.58185, 2.49984, 3.23917, 4.82189" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.22490, 5.22490, 6.22490, 9.22490");
          values ( \
            "5.08630, 4.39242, 3.82324, 2.40217", \
            "7.74531, 6.84448, 6.08954, 4.33372", \
            "14.36411, 13.34034, 12.17137, 9.65644", \
            "29.24282, 28.81119, 27.46196, 23.10576" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.22490, 5.22490, 6.22490, 9.22490");
          values ( \
            "2.44246, 2.48955, 2.54127, 2.69704", \
            "3.29858, 3.37018, 3.43839, 3.62517", \
            "5.34932, 5.46540, 5.56728, 5.83048", \
            "9.81261, 10.01914, 10.19033, 10.60785" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.22490, 5.22490, 6.22490, 9.22490");
          values ( \
            "10.67815, 10.74354, 10.81610, 11.00209", \
            "14.92259, 15.03862, 15.14613, 15.41622", \
            "25.35207, 25.55851, 25.73581, 26.17630", \
            "49.04079, 49.43020, 49.74786, 50.50427" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 9.2249;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.22490, 5.22490, 6.22490, 9.22490");
          values ( \
            "1.13862, 1.38069, 1.56827, 2.66758", \
            "1.32967, 1.66206, 1.92087, 2.47568", \
            "1.61045, 2.14304, 2.55921, 3.43103", \
            "1.74646, 2.67057, 3.40661, 4.95853" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.22490, 5.22490, 6.22490, 9.22490");
          values ( \
            "5.26719, 4.55049, 3.94583, 2.49637", \
            "7.94033, 7.06656, 6.27861, 4.39525", \
            "14.45811, 13.67149, 12.50350, 9.85889", \
            "29.28981, 28.98028, 27.98817, 23.51184" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.22490, 5.22490, 6.22490, 9.22490");
          values ( \
            "2.40839, 2.46891, 2.52685, 2.73094", \
            "3.27506, 3.35092, 3.42234, 3.62303", \
            "5.33157, 5.44367, 5.54461, 5.81558", \
            "9.79391, 9.99111, 10.15511, 10.57419" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.22490, 5.22490, 6.22490, 9.22490");
          values ( \
            "10.61050, 10.70261, 10.78728, 10.98990", \
            "14.87609, 15.00059, 15.11437, 15.40016", \
            "25.31718, 25.51564, 25.69100, 26.14674", \
            "49.00410, 49.37477, 49.67804, 50.43752" \
          );
        }
      }
    }
  }
  cell (pal_buf_p1) {
    area : 50.8032;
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
      capacitance : 4.2249;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AB) {
      direction : input;
      capacitance : 4.2249;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PCB) {
      direction : input;
      clock : true;
      capacitance : 11.3811;
      min_period : 20.0000;
      max_transition : 29.51672;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.0000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (F) {
      direction : output;
      function : "IQ";
      max_capacitance : 9.2249;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.22490, 5.22490, 6.22490, 9.22490");
          values ( \
            "1.17447, 1.40682, 1.62802, 2.17680", \
            "1.37525, 1.69772, 1.95336, 3.26177", \
            "1.67646, 2.19665, 2.60656, 3.46916", \
            "1.83721, 2.74857, 3.47687, 5.00951" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.22490, 5.22490, 6.22490, 9.22490");
          values ( \
            "5.26949, 4.55522, 3.95467, 2.40216", \
            "7.94126, 7.06950, 6.28386, 4.42601", \
            "14.45821, 13.67259, 12.50596, 9.86722", \
            "29.28982, 28.98036, 27.98876, 23.51493" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.22490, 5.22490, 6.22490, 9.22490");
          values ( \
            "2.42576, 2.48081, 2.54348, 2.70093", \
            "3.27535, 3.35621, 3.43240, 3.66239", \
            "5.33152, 5.44485, 5.55165, 5.83551", \
            "9.79384, 9.99087, 10.15560, 10.59331" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.22490, 5.22490, 6.22490, 9.22490");
          values ( \
            "10.63131, 10.70580, 10.78724, 11.00211", \
            "14.87598, 15.00053, 15.11712, 15.40000", \
            "25.31708, 25.51542, 25.69449, 26.16478", \
            "49.00400, 49.37432, 49.67707, 50.46570" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 9.2249;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.22490, 5.22490, 6.22490, 9.22490");
          values ( \
            "1.04240, 1.29196, 1.47912, 2.66768", \
            "1.18748, 1.52968, 1.80292, 2.39610", \
            "1.42628, 1.96929, 2.39960, 3.32174", \
            "1.55087, 2.47628, 3.22164, 4.81464" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.22490, 5.22490, 6.22490, 9.22490");
          values ( \
            "5.08538, 4.38993, 3.81822, 2.49648", \
            "7.74482, 6.84310, 6.08688, 4.32188", \
            "14.36394, 13.33986, 12.17044, 9.65354", \
            "29.24273, 28.81110, 27.46188, 23.10548" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.22490, 5.22490, 6.22490, 9.22490");
          values ( \
            "2.44247, 2.48953, 2.54114, 2.73094", \
            "3.29856, 3.37015, 3.43832, 3.62551", \
            "5.34930, 5.46539, 5.56726, 5.83038", \
            "9.81259, 10.01914, 10.19033, 10.60784" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.22490, 5.22490, 6.22490, 9.22490");
          values ( \
            "10.67820, 10.74357, 10.81616, 10.98919", \
            "14.92255, 15.03862, 15.14612, 15.41625", \
            "25.35203, 25.55850, 25.73580, 26.17622", \
            "49.04075, 49.43019, 49.74786, 50.50425" \
          );
        }
      }
    }
  }
}
