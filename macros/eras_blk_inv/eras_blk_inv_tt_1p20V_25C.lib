/* eras_blk_inv_tt_1p20V_25C: ERAS slices, IHP SG13G2, mos_tt 1.2 V 25 C.
   Written by 'eras char' from ngspice runs on the Magic-extracted layouts; do not edit.
   Corner, axes, thresholds and limits: spec/signoff.yaml.  Delays 50 %-50 %,
   transitions 20-80 % (input: linear ramp of that 20-80 % time).
   Pin capacitance: input charge over a full edge / VDD at index (1,1) of the tables.
   Internal energy (pJ): VDD*(Q_VDD+Q_VSS)/2 over the edge minus 0.5*C_load*VDD^2 minus
   the window's leakage.  Leakage: power delivered by VDD and by the inputs held at VDD, per
   input state; cell_leakage_power = mean over the states. */
library (eras_blk_inv_tt_1p20V_25C) {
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
  cell (eras_blk_inv) {
    area : 53.376;
    cell_leakage_power : 331.296;
    leakage_power () {
      value : 331.296;
      when : "!in0&!in1";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 331.296;
      when : "!in0&in1";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 331.296;
      when : "in0&!in1";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 331.296;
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
      capacitance : 0.00531638;
      rise_capacitance : 0.0053164;
      fall_capacitance : 0.00531637;
      max_transition : 2.5;
    }
    pin (in1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00531638;
      rise_capacitance : 0.0053164;
      fall_capacitance : 0.00531637;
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
            "0.0500189, 0.0625901, 0.105035, 0.215392", \
            "0.0824108, 0.0949324, 0.13742, 0.248151", \
            "0.147023, 0.162514, 0.205791, 0.316631", \
            "0.229172, 0.251982, 0.302561, 0.412951" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0169657, 0.0322933, 0.0917954, 0.251577", \
            "0.0184639, 0.0329213, 0.0918201, 0.251579", \
            "0.0299003, 0.0412435, 0.0944982, 0.252571", \
            "0.0506248, 0.0630862, 0.106132, 0.255747" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0550579, 0.0664589, 0.101207, 0.189307", \
            "0.086813, 0.0983282, 0.133379, 0.221744", \
            "0.147607, 0.162329, 0.200154, 0.289427", \
            "0.217757, 0.238744, 0.284699, 0.375288" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0159005, 0.0272068, 0.0704864, 0.188727", \
            "0.0174294, 0.0280496, 0.0706154, 0.18873", \
            "0.0286577, 0.0378666, 0.0758503, 0.191089", \
            "0.0486509, 0.058729, 0.0905329, 0.196389" \
          );
        }
      }
      internal_power () {
        related_pin : "in0";
        rise_power (energy_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.00857182, 0.00877596, 0.00891384, 0.0088453", \
            "0.00812868, 0.0081807, 0.00843324, 0.00847822", \
            "0.00872995, 0.00875401, 0.00871986, 0.00895852", \
            "0.0117154, 0.0116135, 0.0115918, 0.0116383" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.00684222, 0.00710516, 0.00730095, 0.00734523", \
            "0.00647932, 0.00667545, 0.00694785, 0.00708465", \
            "0.00713059, 0.00721418, 0.00744553, 0.00765879", \
            "0.0101546, 0.0100885, 0.0101798, 0.0103736" \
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
            "0.0500189, 0.0625901, 0.105035, 0.215392", \
            "0.0824108, 0.0949324, 0.13742, 0.248151", \
            "0.147023, 0.162514, 0.205791, 0.316631", \
            "0.229172, 0.251982, 0.302561, 0.412951" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0169657, 0.0322933, 0.0917954, 0.251577", \
            "0.0184639, 0.0329213, 0.0918201, 0.251579", \
            "0.0299003, 0.0412435, 0.0944982, 0.252571", \
            "0.0506248, 0.0630862, 0.106132, 0.255747" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0550579, 0.0664589, 0.101207, 0.189307", \
            "0.086813, 0.0983282, 0.133379, 0.221744", \
            "0.147607, 0.162329, 0.200154, 0.289427", \
            "0.217757, 0.238744, 0.284699, 0.375288" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0159005, 0.0272068, 0.0704864, 0.188727", \
            "0.0174294, 0.0280496, 0.0706154, 0.18873", \
            "0.0286577, 0.0378666, 0.0758503, 0.191089", \
            "0.0486509, 0.058729, 0.0905329, 0.196389" \
          );
        }
      }
      internal_power () {
        related_pin : "in1";
        rise_power (energy_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.00857181, 0.00877588, 0.00891374, 0.00884526", \
            "0.00812865, 0.00818055, 0.00843309, 0.00847819", \
            "0.0087299, 0.00875392, 0.00871965, 0.00895848", \
            "0.0117154, 0.0116134, 0.0115917, 0.0116383" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.00684218, 0.00710513, 0.00730095, 0.00734536", \
            "0.00647933, 0.0066754, 0.0069478, 0.00708479", \
            "0.00713055, 0.00721413, 0.00744551, 0.00765896", \
            "0.0101545, 0.0100885, 0.0101797, 0.0103738" \
          );
        }
      }
    }
  }
}
