/* A library for use at dl = 0.5, dw = 0 for the mission report's tests, in the form that predict writes: inv_1 keeps A to Y with sigma, nand2_1 keeps A to Y with B = 1 and its default arc without sigma, and B to Y with A = 1 is left out */
library ("observedsigma__tt_025C_1v80__dl+0.5_dw+0") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, pf);
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  default_operating_conditions : "tt_025C_1v80";
  voltage_map (VGND, 0.0);
  voltage_map (VNB, 0.0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    voltage : 1.8;
    temperature : 25.0;
    tree_type : "balanced_tree";
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2" \
    );
    index_2 ( \
      "1, 2" \
    );
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00201;
      rise_capacitance : 0.00201;
      fall_capacitance : 0.00201;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.01;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ( \
            "0.01, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.01" \
          );
          values ( \
            "0.0202, 0.0508", \
            "0.35, 0.39" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ( \
            "0.01, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.01" \
          );
          values ( \
            "0.015, 0.04", \
            "0.3, 0.34" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ( \
            "0.01, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.01" \
          );
          values ( \
            "0.012, 0.06", \
            "0.5, 0.55" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ( \
            "0.01, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.01" \
          );
          values ( \
            "0.009, 0.045", \
            "0.4, 0.44" \
          );
        }
        ocv_sigma_cell_rise (delay_2x2) {
          sigma_type : early_and_late;
          index_1 ( \
            "0.01, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.01" \
          );
          values ( \
            "0.0011, 0.0021", \
            "0.012, 0.014" \
          );
        }
        ocv_sigma_cell_fall (delay_2x2) {
          sigma_type : early_and_late;
          index_1 ( \
            "0.01, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.01" \
          );
          values ( \
            "0.00095, 0.0019", \
            "0.011, 0.013" \
          );
        }
        ocv_sigma_rise_transition (delay_2x2) {
          sigma_type : early_and_late;
          index_1 ( \
            "0.01, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.01" \
          );
          values ( \
            "0.0009, 0.0024", \
            "0.015, 0.017" \
          );
        }
        ocv_sigma_fall_transition (delay_2x2) {
          sigma_type : early_and_late;
          index_1 ( \
            "0.01, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.01" \
          );
          values ( \
            "0.0008, 0.002", \
            "0.013, 0.015" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002504;
      rise_capacitance : 0.002504;
      fall_capacitance : 0.002504;
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00251;
      rise_capacitance : 0.00251;
      fall_capacitance : 0.00251;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A | !B";
      max_capacitance : 0.01;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (delay_2x2) {
          index_1 ( \
            "0.01, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.01" \
          );
          values ( \
            "0.025, 0.062", \
            "0.42, 0.47" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ( \
            "0.01, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.01" \
          );
          values ( \
            "0.018, 0.048", \
            "0.37, 0.41" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ( \
            "0.01, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.01" \
          );
          values ( \
            "0.016, 0.075", \
            "0.6, 0.66" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ( \
            "0.01, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.01" \
          );
          values ( \
            "0.011, 0.052", \
            "0.47, 0.52" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ( \
            "0.01, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.01" \
          );
          values ( \
            "0.025, 0.062", \
            "0.42, 0.47" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ( \
            "0.01, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.01" \
          );
          values ( \
            "0.018, 0.048", \
            "0.37, 0.41" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ( \
            "0.01, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.01" \
          );
          values ( \
            "0.016, 0.075", \
            "0.6, 0.66" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ( \
            "0.01, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.01" \
          );
          values ( \
            "0.011, 0.052", \
            "0.47, 0.52" \
          );
        }
      }
    }
  }
}
