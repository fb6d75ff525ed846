/* eras_tt_1p20V_25C: ERAS slices, IHP SG13G2, mos_tt 1.2 V 25 C.
   Written by 'eras char' from ngspice runs on the Magic-extracted layouts; do not edit.
   Corner, axes, thresholds and limits: spec/signoff.yaml.  Delays 50 %-50 %,
   transitions 20-80 % (input: linear ramp of that 20-80 % time).
   Pin capacitance: input charge over a full edge / VDD at index (1,1) of the tables.
   Internal energy (pJ): VDD*(Q_VDD+Q_VSS)/2 over the edge minus 0.5*C_load*VDD^2 minus
   the window's leakage.  Leakage: power delivered by VDD and by the inputs held at VDD, per
   input state; cell_leakage_power = mean over the states. */
library (eras_tt_1p20V_25C) {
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
  default_max_transition : 1.2;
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
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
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
  cell (eras_inv_1) {
    area : 7.2576;
    cell_leakage_power : 60.0937;
    leakage_power () {
      value : 40.6588;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 79.5287;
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
      capacitance : 0.00441919;
      rise_capacitance : 0.004419;
      fall_capacitance : 0.00441937;
      max_transition : 1.2;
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
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0222201, 0.0340163, 0.0761276, 0.186546", \
            "0.0445493, 0.0648262, 0.110155, 0.220937", \
            "0.0750869, 0.118907, 0.214385, 0.351529", \
            "0.105155, 0.179247, 0.350922, 0.610806" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0130833, 0.0290592, 0.0890024, 0.248849", \
            "0.0309782, 0.0433263, 0.0908569, 0.248848", \
            "0.0724246, 0.100448, 0.158793, 0.273276", \
            "0.144538, 0.195076, 0.306433, 0.465546" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0204996, 0.0299865, 0.0634825, 0.151335", \
            "0.0434794, 0.0613297, 0.0993715, 0.187534", \
            "0.0793721, 0.119419, 0.204646, 0.324597", \
            "0.123513, 0.193579, 0.351752, 0.58442" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.00976804, 0.0214818, 0.0660027, 0.184719", \
            "0.0260923, 0.0358067, 0.0688139, 0.184721", \
            "0.0662926, 0.0894102, 0.135439, 0.214533", \
            "0.138445, 0.182912, 0.27514, 0.400663" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.00205521, 0.00228136, 0.00251159, 0.0026046", \
            "0.00199601, 0.00204288, 0.00223333, 0.00244379", \
            "0.00288602, 0.00266377, 0.00241737, 0.00236254", \
            "0.0060412, 0.00540412, 0.00437249, 0.00348592" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.00196764, 0.0022195, 0.00243371, 0.0025106", \
            "0.00181542, 0.00190424, 0.00216044, 0.00237446", \
            "0.00265159, 0.00244067, 0.00224395, 0.00226534", \
            "0.00577517, 0.00512521, 0.00408781, 0.00325564" \
          );
        }
      }
    }
  }
  cell (eras_tap) {
    area : 7.2576;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 45.4602;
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
