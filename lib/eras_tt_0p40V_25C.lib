/* eras_tt_0p40V_25C: ERAS slices, IHP SG13G2, mos_tt 0.4 V 25 C.
   Written by 'eras char' from ngspice runs on the Magic-extracted layouts; do not edit.
   Corner, axes, thresholds and limits: spec/signoff.yaml.  Delays 50 %-50 %,
   transitions 20-80 % (input: linear ramp of that 20-80 % time).
   Pin capacitance: input charge over a full edge / VDD at index (1,1) of the tables.
   Internal energy (pJ): VDD*(Q_VDD+Q_VSS)/2 over the edge minus 0.5*C_load*VDD^2 minus
   the window's leakage.  Leakage: power delivered by VDD and by the inputs held at VDD, per
   input state; cell_leakage_power = mean over the states. */
library (eras_tt_0p40V_25C) {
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
  default_max_transition : 48;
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
  nom_temperature : 25;
  nom_voltage : 0.4;
  voltage_map (VDD, 0.4);
  voltage_map (VSS, 0);
  operating_conditions (tt_0p40V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.4;
  }
  default_operating_conditions : tt_0p40V_25C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.5, 4, 16, 48");
    index_2 ("0.001, 0.005, 0.02, 0.06");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.5, 4, 16, 48");
    index_2 ("0.001, 0.005, 0.02, 0.06");
  }
  cell (eras_inv_1) {
    area : 7.2576;
    cell_leakage_power : 5.85512;
    leakage_power () {
      value : 3.1601;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 8.55014;
      when : "A";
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
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00387132;
      rise_capacitance : 0.00387163;
      fall_capacitance : 0.003871;
      max_transition : 48;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.5, 4, 16, 48");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "2.21598, 3.72074, 9.25203, 23.9388", \
            "4.4815, 6.01215, 11.5619, 26.2591", \
            "12.1113, 13.9102, 19.4495, 34.2017", \
            "27.103, 32.4125, 40.6315, 55.3762" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.5, 4, 16, 48");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "1.63311, 3.63322, 11.1336, 31.1347", \
            "1.63309, 3.63321, 11.1336, 31.1347", \
            "2.77899, 3.99088, 11.1336, 31.1347", \
            "8.84073, 9.96703, 13.1418, 31.1346" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.5, 4, 16, 48");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "3.46413, 6.1087, 15.7334, 41.2779", \
            "5.67444, 8.36816, 18.0523, 43.6233", \
            "13.6695, 16.3248, 26.0402, 51.6588", \
            "32.2558, 37.4066, 47.4896, 73.1214" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.5, 4, 16, 48");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "3.12076, 6.96362, 21.3744, 59.803", \
            "3.12078, 6.96363, 21.3744, 59.803", \
            "3.51049, 6.96366, 21.3744, 59.803", \
            "9.53994, 10.7542, 21.6235, 59.803" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.5, 4, 16, 48");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.000271393, 0.000273842, 0.000274526, 0.000274319", \
            "0.000254853, 0.000266111, 0.000272167, 0.000274044", \
            "0.000234876, 0.000250322, 0.000272224, 0.000271678", \
            "0.00022207, 0.000234641, 0.000255969, 0.000265522" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.5, 4, 16, 48");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.000260544, 0.000266433, 0.000268828, 0.000269138", \
            "0.000232432, 0.000249674, 0.000262559, 0.000267059", \
            "0.000209709, 0.000226586, 0.00024681, 0.000260138", \
            "0.000197315, 0.000209925, 0.000229264, 0.000247238" \
          );
        }
      }
    }
  }
  cell (eras_tap) {
    area : 7.2576;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0.210386;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
}
