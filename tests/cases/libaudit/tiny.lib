library ("tiny_libaudit") {
  /* Test input written for vgen/libaudit.py (tests/cases/libaudit): one combinational
     cell and one flip-flop with reset in the conditional format of the regenerated views:
     every input pin's internal_power either one group without `when` (D) or groups with
     `when` that cover every state of the pins they name exactly once, each with rise_power
     and fall_power (CLK one group per value of next_state, "!D" and "D", the holding cycle;
     RESET_B per CLK/Q state, its release in a state with Q = 1 taken from the neighbour with
     Q = 0); Q's power related CLK one group (what a toggle adds to the cycle); the clear arcs
     per CLK state beside one unconditioned arc holding their max (timing only), their power
     one group without `when` (the mean of the states).
     Numbers come from smooth formulas, written with %.6g.  Passes both checks. */
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  nom_voltage : 1.8;
  lu_table_template ("delay_4x4") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5, 1.5");
    index_2 ("0.001, 0.01, 0.05, 0.2");
  }
  power_lut_template ("pwr_4x4") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5, 1.5");
    index_2 ("0.001, 0.01, 0.05, 0.2");
  }
  power_lut_template ("pwr_in_4") {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.1, 0.5, 1.5");
  }
  lu_table_template ("constraint_2x2") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 1.5");
    index_2 ("0.01, 1.5");
  }
  lu_table_template ("mpw_2") {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 1.5");
  }
  cell ("tiny__inv_x1") {
    area : 3.7536;
    pin ("A") {
      direction : input;
      capacitance : 0.0025;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.113736;
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.008128, 0.008317, 0.009157, 0.010207", \
          "0.008191, 0.00838, 0.00922, 0.01027", \
          "0.008471, 0.00866, 0.0095, 0.01055", \
          "0.009171, 0.00936, 0.0102, 0.01125");
        }
        fall_power ("pwr_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.006405, 0.006369, 0.006209, 0.006009", \
          "0.006486, 0.00645, 0.00629, 0.00609", \
          "0.006846, 0.00681, 0.00665, 0.00645", \
          "0.007746, 0.00771, 0.00755, 0.00735");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.026203, 0.08113, 0.32525, 0.6304", \
          "0.04513, 0.1003, 0.3455, 0.652", \
          "0.12925, 0.1855, 0.4355, 0.748", \
          "0.33955, 0.3985, 0.6605, 0.988");
        }
        rise_transition ("delay_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.0237081, 0.12567, 0.58295, 2.3", \
          "0.0273621, 0.12981, 0.58925, 2.33", \
          "0.0436021, 0.14821, 0.61725, 2.4", \
          "0.0842021, 0.19421, 0.68725, 2.6");
        }
        cell_fall ("delay_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.021202, 0.06082, 0.2369, 0.457", \
          "0.03742, 0.0772, 0.254, 0.475", \
          "0.1095, 0.15, 0.33, 0.555", \
          "0.2897, 0.332, 0.52, 0.755");
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.019004, 0.09734, 0.4455, 0.8807", \
          "0.02174, 0.1004, 0.45, 0.887", \
          "0.0339, 0.114, 0.47, 0.915", \
          "0.0643, 0.148, 0.52, 0.985");
        }
      }
    }
  }
  cell ("tiny__dfr_x1") {
    area : 25.024;
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.0018;
      max_transition : 1.5;
      internal_power () {
        when : "!D";
        rise_power ("pwr_in_4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.00812305, 0.00811945, 0.00810345, 0.00806345");
        }
        fall_power ("pwr_in_4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.0271255, 0.0271444, 0.0272284, 0.0274384");
        }
      }
      internal_power () {
        when : "D";
        rise_power ("pwr_in_4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.00801282, 0.00802901, 0.00811861, 0.00846861");
        }
        fall_power ("pwr_in_4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.0266833, 0.0267238, 0.0269214, 0.0275414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint ("mpw_2") {
          index_1 ("0.01, 1.5");
          values ("0.154406, 2.5");
        }
        fall_constraint ("mpw_2") {
          index_1 ("0.01, 1.5");
          values ("0.210430, 2.5");
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0020;
      max_transition : 1.5;
      internal_power () {
        rise_power ("pwr_in_4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.00121503, 0.0012153, 0.0012193, 0.0012343");
        }
        fall_power ("pwr_in_4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.00098504, 0.0009853, 0.0009883, 0.0009993");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.01, 1.5");
          values ("0.0569316, 0.245929", "-0.0478372, 0.104539");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.01, 1.5");
          values ("0.10698, 0.628009", "-0.0905618, 0.408494");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.01, 1.5");
          values ("-0.0321797, -0.186997", "0.0603822, -0.0834492");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.01, 1.5");
          values ("-0.0395039, -0.495835", "0.150714, -0.309279");
        }
      }
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.0035;
      max_transition : 1.5;
      internal_power () {
        when : "CLK&Q";
        rise_power ("pwr_in_4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.0012302, 0.001232, 0.00124, 0.00126");
        }
        fall_power ("pwr_in_4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.0044208, 0.004428, 0.00446, 0.00454");
        }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power ("pwr_in_4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.0012302, 0.001232, 0.00124, 0.00126");
        }
        fall_power ("pwr_in_4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.0015302, 0.001532, 0.00154, 0.00156");
        }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power ("pwr_in_4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.0013103, 0.001313, 0.001325, 0.001355");
        }
        fall_power ("pwr_in_4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.0042811, 0.004291, 0.004335, 0.004445");
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power ("pwr_in_4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.0013103, 0.001313, 0.001325, 0.001355");
        }
        fall_power ("pwr_in_4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.0016103, 0.001613, 0.001625, 0.001655");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint ("mpw_2") {
          index_1 ("0.01, 1.5");
          values ("0.301234, 2.5");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.01, 1.5");
          values ("0.0823451, 0.301234", "-0.0123456, 0.212345");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.01, 1.5");
          values ("0.0512345, -0.123456", "0.234567, 0.0312345");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.2;
      max_transition : 1.5;
      internal_power () {
        related_pin : "CLK";
        rise_power ("pwr_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.018172, 0.018721, 0.021161, 0.024211", \
          "0.018271, 0.01882, 0.02126, 0.02431", \
          "0.018711, 0.01926, 0.0217, 0.02475", \
          "0.019811, 0.02036, 0.0228, 0.02585");
        }
        fall_power ("pwr_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.017097, 0.016989, 0.016509, 0.015909", \
          "0.017178, 0.01707, 0.01659, 0.01599", \
          "0.017538, 0.01743, 0.01695, 0.01635", \
          "0.018438, 0.01833, 0.01785, 0.01725");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power ("pwr_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.015306, 0.0152205, 0.0148405, 0.0143655", \
          "0.0154455, 0.01536, 0.01498, 0.014505", \
          "0.0160655, 0.01598, 0.0156, 0.015125", \
          "0.0176155, 0.01753, 0.01715, 0.016675");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.288602, 0.34172, 0.5778, 0.8729", \
          "0.30392, 0.3572, 0.594, 0.89", \
          "0.372, 0.426, 0.666, 0.966", \
          "0.5422, 0.598, 0.846, 1.156");
        }
        rise_transition ("delay_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.0390033, 0.11925, 0.47845, 0.9333", \
          "0.0399213, 0.12033, 0.48025, 0.936", \
          "0.0440013, 0.12513, 0.48825, 0.948", \
          "0.0542013, 0.13713, 0.50825, 0.978");
        }
        cell_fall ("delay_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.326501, 0.36161, 0.51765, 0.7127", \
          "0.34091, 0.3761, 0.5325, 0.728", \
          "0.40495, 0.4405, 0.5985, 0.796", \
          "0.56505, 0.6015, 0.7635, 0.966");
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.032181, 0.09609, 0.38013, 0.73518", \
          "0.03291, 0.0969, 0.3813, 0.7368", \
          "0.03615, 0.1005, 0.3865, 0.744", \
          "0.04425, 0.1095, 0.3995, 0.762");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall ("delay_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.307001, 0.34391, 0.50795, 0.713", \
          "0.32411, 0.3611, 0.5255, 0.731", \
          "0.40606, 0.4426, 0.605, 0.811", \
          "0.616181, 0.6538, 0.821, 1.03");
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.0354415, 0.101605, 0.395665, 0.76324", \
          "0.036265, 0.10255, 0.39715, 0.7654", \
          "0.039925, 0.10675, 0.40375, 0.775", \
          "0.05001, 0.1176, 0.42025, 0.799");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "CLK";
        cell_fall ("delay_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.307001, 0.34391, 0.50795, 0.713", \
          "0.32411, 0.3611, 0.5255, 0.731", \
          "0.40015, 0.4375, 0.6035, 0.811", \
          "0.59025, 0.6285, 0.7985, 1.011");
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.0334114, 0.099124, 0.39118, 0.75625", \
          "0.034414, 0.10024, 0.3928, 0.7585", \
          "0.03887, 0.1052, 0.4, 0.7685", \
          "0.05001, 0.1176, 0.418, 0.7935");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "!CLK";
        cell_fall ("delay_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.303101, 0.339112, 0.49916, 0.69922", \
          "0.322012, 0.35812, 0.5186, 0.7192", \
          "0.40606, 0.4426, 0.605, 0.808", \
          "0.616181, 0.6538, 0.821, 1.03");
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
          "0.0354415, 0.101605, 0.395665, 0.76324", \
          "0.036265, 0.10255, 0.39715, 0.7654", \
          "0.039925, 0.10675, 0.40375, 0.775", \
          "0.049075, 0.11725, 0.42025, 0.799");
        }
      }
    }
  }
}
