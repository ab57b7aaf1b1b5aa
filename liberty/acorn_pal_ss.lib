/* acorn-chain PAL cells, corner ss: written by signoff/sim/liberty.py from
   ngspice runs (mos_ss, 125 C, 1.2 V sine power clocks). Do not edit: regenerate.
   netlist(s): cells/pal_buf/pal_buf.cdl
   index_1: own power-clock 10-90 % transition (ns) = 0.29517 / f, f = 50, 35, 20, 10 MHz
   index_2: total output load (fF) = C_fanout 4.0750 (largest A/AB pin capacitance, one PAL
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
  nom_temperature : 125;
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
  operating_conditions (ss_1p2V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.2;
  }
  default_operating_conditions : ss_1p2V_125C;
  lu_table_template (pal_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
    index_2 ("4.07500, 5.07500, 6.07500, 9.07500");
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
      capacitance : 4.0750;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AB) {
      direction : input;
      capacitance : 4.0750;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 11.2580;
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
      max_capacitance : 9.0750;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.07500, 5.07500, 6.07500, 9.07500");
          values ( \
            "1.06141, 1.31674, 1.51904, 2.09615", \
            "1.21068, 1.55277, 1.82756, 2.42801", \
            "1.39199, 1.92119, 2.34869, 3.28217", \
            "1.35886, 2.20585, 2.92180, 4.61868" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.07500, 5.07500, 6.07500, 9.07500");
          values ( \
            "5.02046, 4.34039, 3.77045, 2.48106", \
            "7.68357, 6.82162, 6.07911, 4.32700", \
            "14.30099, 13.39042, 12.29378, 9.80856", \
            "29.18882, 28.78322, 27.76216, 24.00408" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.07500, 5.07500, 6.07500, 9.07500");
          values ( \
            "2.44233, 2.48926, 2.54479, 2.72561", \
            "3.27003, 3.34156, 3.41406, 3.62322", \
            "5.23650, 5.35659, 5.46255, 5.75078", \
            "9.45273, 9.67305, 9.85365, 10.25581" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.07500, 5.07500, 6.07500, 9.07500");
          values ( \
            "10.64967, 10.70747, 10.77970, 10.97795", \
            "14.83824, 14.94726, 15.05589, 15.34867", \
            "25.09927, 25.30855, 25.48773, 25.95734", \
            "48.29267, 48.70521, 49.03658, 49.74420" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 9.0750;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.07500, 5.07500, 6.07500, 9.07500");
          values ( \
            "1.12563, 1.37334, 1.56836, 2.34190", \
            "1.28569, 1.62252, 1.89110, 2.47562", \
            "1.47816, 2.00282, 2.42581, 3.34325", \
            "1.43982, 2.28323, 2.99281, 4.51357" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.07500, 5.07500, 6.07500, 9.07500");
          values ( \
            "5.18956, 4.48742, 3.88133, 2.43876", \
            "7.86607, 7.02654, 6.24739, 4.36731", \
            "14.40182, 13.67620, 12.58108, 9.93745", \
            "29.24516, 28.92811, 28.12380, 23.77190" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.07500, 5.07500, 6.07500, 9.07500");
          values ( \
            "2.39374, 2.45779, 2.52310, 2.74490", \
            "3.23345, 3.31171, 3.38971, 3.62224", \
            "5.20840, 5.32544, 5.43071, 5.73058", \
            "9.42423, 9.63798, 9.81451, 10.29336" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.07500, 5.07500, 6.07500, 9.07500");
          values ( \
            "10.55312, 10.64500, 10.73655, 10.96230", \
            "14.76583, 14.88821, 15.00771, 15.33031", \
            "25.04402, 25.24706, 25.42479, 25.91739", \
            "48.23675, 48.63604, 48.95915, 49.82018" \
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
      capacitance : 4.0750;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AB) {
      direction : input;
      capacitance : 4.0750;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PCB) {
      direction : input;
      clock : true;
      capacitance : 11.2580;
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
      max_capacitance : 9.0750;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.07500, 5.07500, 6.07500, 9.07500");
          values ( \
            "1.16348, 1.40160, 1.61759, 2.25743", \
            "1.33350, 1.65969, 1.92282, 2.87374", \
            "1.53964, 2.05327, 2.46930, 3.37694", \
            "1.49649, 2.33509, 3.04218, 4.61874" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.07500, 5.07500, 6.07500, 9.07500");
          values ( \
            "5.19213, 4.49269, 3.89088, 2.45766", \
            "7.86718, 7.02967, 6.25281, 4.38944", \
            "14.40195, 13.67724, 12.58341, 9.94355", \
            "29.24517, 28.92819, 28.12422, 24.00408" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.07500, 5.07500, 6.07500, 9.07500");
          values ( \
            "2.39434, 2.46947, 2.54668, 2.72357", \
            "3.23326, 3.31760, 3.40441, 3.65834", \
            "5.20814, 5.32491, 5.43804, 5.75468", \
            "9.42376, 9.63665, 9.81710, 10.27308" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.07500, 5.07500, 6.07500, 9.07500");
          values ( \
            "10.55274, 10.64718, 10.74374, 10.96142", \
            "14.76544, 14.88780, 15.01709, 15.32625", \
            "25.04360, 25.24603, 25.42700, 25.94510", \
            "48.23596, 48.63351, 48.95360, 49.77082" \
          );
        }
      }
    }
    pin (FB) {
      direction : output;
      function : "IQN";
      max_capacitance : 9.0750;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "PCB";
        timing_type : rising_edge;
        cell_rise (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.07500, 5.07500, 6.07500, 9.07500");
          values ( \
            "1.03042, 1.29128, 1.49728, 2.23057", \
            "1.18016, 1.52916, 1.80903, 2.41621", \
            "1.36887, 1.90441, 2.33721, 3.27751", \
            "1.34952, 2.19920, 2.91788, 4.51331" \
          );
        }
        rise_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.07500, 5.07500, 6.07500, 9.07500");
          values ( \
            "5.01914, 4.33743, 3.76520, 2.49259", \
            "7.68289, 6.81996, 6.07650, 4.32098", \
            "14.30073, 13.38988, 12.29299, 9.80778", \
            "29.18867, 28.78308, 27.76206, 23.77190" \
          );
        }
      }
      timing () {
        related_pin : "PCB";
        timing_type : falling_edge;
        cell_fall (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.07500, 5.07500, 6.07500, 9.07500");
          values ( \
            "2.44219, 2.48912, 2.54453, 2.73566", \
            "3.26992, 3.34150, 3.41395, 3.62357", \
            "5.23644, 5.35658, 5.46254, 5.75073", \
            "9.45270, 9.67305, 9.85366, 10.29336" \
          );
        }
        fall_transition (pal_4x4) {
          index_1 ("5.90334, 8.43335, 14.75836, 29.51672");
          index_2 ("4.07500, 5.07500, 6.07500, 9.07500");
          values ( \
            "10.64943, 10.70736, 10.77957, 10.97812", \
            "14.83800, 14.94718, 15.05580, 15.34855", \
            "25.09913, 25.30852, 25.48772, 25.95728", \
            "48.29260, 48.70520, 49.03658, 49.82018" \
          );
        }
      }
    }
  }
}
