/* acorn-chain PAL cells, corner ss: written by signoff/sim/liberty.py from
   ngspice runs (mos_ss, 27 C, 1.2 V sine power clocks). Do not edit: regenerate.
   netlist(s): build/pex/pal_buf_p0/pal_buf_p0.pex.spice, build/pex/pal_buf_p1/pal_buf_p1.pex.spice
   index_1: own power-clock 10-90 % transition (ns) = 0.29517 / f, f = 10, 7.5, 5, 2.5 MHz
   index_2: total output load (fF) = C_fanout 7.0934 (largest A/AB pin capacitance, one PAL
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
    index_2 ("7.09340, 8.09340, 9.09340, 12.09340");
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
      capacitance : 7.0934;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AB) {
      direction : input;
      capacitance : 7.0883;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 22.0889;
      min_period : 100.0000;
      max_transition : 118.06689;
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
      max_capacitance : 12.0934;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("7.09340, 8.09340, 9.09340, 12.09340");
          values ( \
            "7.10951, 7.65096, 8.12676, 9.32639", \
            "8.64964, 9.39182, 10.01296, 11.54733", \
            "11.20978, 12.35093, 13.30157, 15.46356", \
            "16.66293, 18.86120, 20.73216, 24.97986" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("7.09340, 8.09340, 9.09340, 12.09340");
          values ( \
            "20.55918, 18.77219, 17.13486, 12.59650", \
            "29.35603, 26.95851, 24.88613, 19.32851", \
            "47.81475, 44.25897, 41.25510, 34.19876", \
            "107.22638, 100.46441, 94.73118, 81.85891" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("7.09340, 8.09340, 9.09340, 12.09340");
          values ( \
            "13.14696, 13.14324, 13.24211, 13.58515", \
            "16.80448, 16.91754, 17.06791, 17.51092", \
            "24.03045, 24.26364, 24.49510, 25.12309", \
            "44.73453, 45.20389, 45.63784, 46.77248" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("7.09340, 8.09340, 9.09340, 12.09340");
          values ( \
            "55.54290, 55.49045, 55.64045, 56.16669", \
            "72.70303, 72.88510, 73.13923, 73.87367", \
            "106.84145, 107.26631, 107.68565, 108.79893", \
            "207.29764, 208.19856, 209.02713, 211.17024" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 12.0934;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("7.09340, 8.09340, 9.09340, 12.09340");
          values ( \
            "7.62211, 8.06307, 8.51511, 10.32644", \
            "9.29598, 9.92332, 10.49806, 12.14776", \
            "12.13036, 13.14808, 14.00107, 16.06265", \
            "18.26565, 20.33436, 22.09121, 26.07752" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("7.09340, 8.09340, 9.09340, 12.09340");
          values ( \
            "21.49730, 19.43528, 17.57644, 11.65069", \
            "30.54901, 27.88586, 25.60426, 19.31459", \
            "49.54024, 45.69509, 42.45455, 34.85148", \
            "110.30916, 103.38183, 97.29890, 83.59900" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("7.09340, 8.09340, 9.09340, 12.09340");
          values ( \
            "12.87453, 13.02875, 13.17290, 13.57970", \
            "16.64263, 16.83398, 17.01306, 17.48794", \
            "23.93911, 24.20407, 24.45035, 25.09853", \
            "44.67702, 45.14781, 45.58243, 46.72619" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("7.09340, 8.09340, 9.09340, 12.09340");
          values ( \
            "54.99541, 55.25823, 55.49797, 56.10798", \
            "72.37720, 72.71519, 73.02591, 73.81934", \
            "106.65701, 107.14506, 107.59327, 108.74447", \
            "207.18132, 208.08481, 208.91447, 211.07452" \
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
      capacitance : 7.0882;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AB) {
      direction : input;
      capacitance : 7.0933;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PCB) {
      direction : input;
      clock : true;
      capacitance : 22.0888;
      min_period : 100.0000;
      max_transition : 118.06689;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 1.5307;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (F) {
      direction : output;
      function : "IQ";
      max_capacitance : 12.0934;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("7.09340, 8.09340, 9.09340, 12.09340");
          values ( \
            "7.78280, 8.18526, 8.60985, 9.46353", \
            "9.52108, 10.08562, 10.63503, 12.10894", \
            "12.47043, 13.39915, 14.21419, 16.24448", \
            "18.89910, 20.84863, 22.54239, 26.39906" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("7.09340, 8.09340, 9.09340, 12.09340");
          values ( \
            "21.54223, 19.48860, 17.66080, 12.24513", \
            "30.58513, 27.92678, 25.66022, 19.50127", \
            "49.56742, 45.72774, 42.49491, 34.94198", \
            "110.32453, 103.40368, 97.32635, 83.64872" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("7.09340, 8.09340, 9.09340, 12.09340");
          values ( \
            "12.87505, 13.02929, 13.17340, 13.58563", \
            "16.64307, 16.83442, 17.01353, 17.48771", \
            "23.93949, 24.20454, 24.45086, 25.09914", \
            "44.67740, 45.14841, 45.58317, 46.72706" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("7.09340, 8.09340, 9.09340, 12.09340");
          values ( \
            "54.99611, 55.25873, 55.49817, 56.15957", \
            "72.37761, 72.71572, 73.02636, 73.81888", \
            "106.65751, 107.14565, 107.59419, 108.74469", \
            "207.18202, 208.08592, 208.91579, 211.07563" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 12.0934;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("7.09340, 8.09340, 9.09340, 12.09340");
          values ( \
            "6.95823, 7.51898, 8.00000, 10.12656", \
            "8.44865, 9.22132, 9.86085, 11.44989", \
            "10.90923, 12.08912, 13.06892, 15.27645", \
            "16.15837, 18.42484, 20.33385, 24.68445" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("7.09340, 8.09340, 9.09340, 12.09340");
          values ( \
            "20.54606, 18.74744, 17.09107, 12.24492", \
            "29.34310, 26.93795, 24.85468, 19.21347", \
            "47.80455, 44.24266, 41.23181, 34.13658", \
            "107.22064, 100.45508, 94.71758, 81.82884" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("7.09340, 8.09340, 9.09340, 12.09340");
          values ( \
            "13.14990, 13.14377, 13.24226, 13.56761", \
            "16.80543, 16.91775, 17.06795, 17.51070", \
            "24.03062, 24.26366, 24.49505, 25.12289", \
            "44.73452, 45.20386, 45.63777, 46.77228" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("29.51672, 39.35563, 59.03345, 118.06689");
          index_2 ("7.09340, 8.09340, 9.09340, 12.09340");
          values ( \
            "55.54900, 55.49187, 55.64133, 56.10813", \
            "72.70508, 72.88573, 73.13970, 73.87468", \
            "106.84190, 107.26650, 107.68577, 108.79922", \
            "207.29764, 208.19855, 209.02707, 211.17005" \
          );
        }
      }
    }
  }
}
