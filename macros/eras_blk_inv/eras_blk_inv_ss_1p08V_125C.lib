/* eras_blk_inv_ss_1p08V_125C: ERAS slices, IHP SG13G2, mos_ss 1.08 V 125 C.
   Written by 'eras char' from ngspice runs on the Magic-extracted layouts; do not edit.
   Corner, axes, thresholds and limits: spec/signoff.yaml.  Delays 50 %-50 %,
   transitions 20-80 % (input: linear ramp of that 20-80 % time).
   Pin capacitance: input charge over a full edge / VDD at index (1,1) of the tables.
   Internal energy (pJ): VDD*(Q_VDD+Q_VSS)/2 over the edge minus 0.5*C_load*VDD^2 minus
   the window's leakage.  Leakage: power delivered by VDD and by the inputs held at VDD, per
   input state; cell_leakage_power = mean over the states. */
library (eras_blk_inv_ss_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_1p08V_125C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 1.2");
    index_2 ("0.001, 0.005, 0.02, 0.06");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 1.2");
    index_2 ("0.001, 0.005, 0.02, 0.06");
  }
  cell (eras_blk_inv) {
    area : 53.376;
    cell_leakage_power : 1237.41;
    leakage_power () {
      value : 1237.41;
      when : "!in0&!in1";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1237.42;
      when : "!in0&in1";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1237.42;
      when : "in0&!in1";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1237.41;
      when : "in0&in1";
      related_pg_pin : "VDD";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (in0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00512468;
      rise_capacitance : 0.00512455;
      fall_capacitance : 0.00512481;
      max_transition : 2.5;
    }
    pin (in1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00512468;
      rise_capacitance : 0.00512455;
      fall_capacitance : 0.00512481;
      max_transition : 2.5;
    }
    pin (out0) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "in0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.076143, 0.0957841, 0.162096, 0.334923", \
            "0.111591, 0.130893, 0.197424, 0.370711", \
            "0.204407, 0.226017, 0.29303, 0.466452", \
            "0.328033, 0.359063, 0.431729, 0.604443" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0266013, 0.0503216, 0.142328, 0.389292", \
            "0.0268519, 0.0504284, 0.142331, 0.389293", \
            "0.0385358, 0.0576136, 0.144486, 0.389738", \
            "0.0665413, 0.0833141, 0.154988, 0.393325" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0830622, 0.101482, 0.158935, 0.306109", \
            "0.117691, 0.135955, 0.193743, 0.341212", \
            "0.208151, 0.22929, 0.289436, 0.43764", \
            "0.320395, 0.349503, 0.416908, 0.565663" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0256028, 0.0443248, 0.116454, 0.312842", \
            "0.0258875, 0.0445157, 0.116474, 0.312842", \
            "0.0375586, 0.0534968, 0.120826, 0.313894", \
            "0.0640946, 0.0784936, 0.134553, 0.319673" \
          );
        }
      }
      internal_power () {
        related_pin : "in0";
        rise_power (energy_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.00698128, 0.00715864, 0.00727007, 0.0072383", \
            "0.00660067, 0.00669503, 0.00687962, 0.00691616", \
            "0.00661769, 0.00668554, 0.00675943, 0.00692304", \
            "0.00766626, 0.00766506, 0.00773459, 0.00783004" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.00558159, 0.00578578, 0.00592021, 0.00594385", \
            "0.00524054, 0.00540777, 0.00559812, 0.00567225", \
            "0.00525602, 0.00535814, 0.00555946, 0.00571001", \
            "0.0062541, 0.00627274, 0.00640036, 0.0065664" \
          );
        }
      }
    }
    pin (out1) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "in1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.076143, 0.0957841, 0.162096, 0.334923", \
            "0.111591, 0.130893, 0.197424, 0.370711", \
            "0.204407, 0.226017, 0.29303, 0.466452", \
            "0.328033, 0.359063, 0.431729, 0.604443" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0266013, 0.0503216, 0.142328, 0.389292", \
            "0.0268519, 0.0504284, 0.142331, 0.389293", \
            "0.0385358, 0.0576136, 0.144486, 0.389738", \
            "0.0665413, 0.0833141, 0.154988, 0.393325" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0830622, 0.101482, 0.158935, 0.306109", \
            "0.117691, 0.135955, 0.193743, 0.341212", \
            "0.208151, 0.22929, 0.289436, 0.43764", \
            "0.320395, 0.349503, 0.416908, 0.565663" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0256028, 0.0443248, 0.116454, 0.312842", \
            "0.0258875, 0.0445157, 0.116474, 0.312842", \
            "0.0375586, 0.0534968, 0.120826, 0.313894", \
            "0.0640946, 0.0784936, 0.134553, 0.319673" \
          );
        }
      }
      internal_power () {
        related_pin : "in1";
        rise_power (energy_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0069813, 0.0071587, 0.0072702, 0.00723841", \
            "0.0066007, 0.00669506, 0.00687964, 0.00691627", \
            "0.00661773, 0.00668563, 0.00675961, 0.00692318", \
            "0.00766633, 0.00766517, 0.00773465, 0.0078302" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.00558159, 0.00578576, 0.00592022, 0.00594386", \
            "0.00524055, 0.00540778, 0.00559814, 0.00567226", \
            "0.00525606, 0.0053581, 0.00555951, 0.00571006", \
            "0.00625412, 0.00627289, 0.00640043, 0.00656647" \
          );
        }
      }
    }
  }
}
