/* eras_ss_1p08V_125C: ERAS slices, IHP SG13G2, mos_ss 1.08 V 125 C.
   Written by 'eras char' from ngspice runs on the Magic-extracted layouts; do not edit.
   Corner, axes, thresholds and limits: spec/signoff.yaml.  Delays 50 %-50 %,
   transitions 20-80 % (input: linear ramp of that 20-80 % time).
   Pin capacitance: input charge over a full edge / VDD at index (1,1) of the tables.
   Internal energy (pJ): VDD*(Q_VDD+Q_VSS)/2 over the edge minus 0.5*C_load*VDD^2 minus
   the window's leakage.  Leakage: power delivered by VDD and by the inputs held at VDD, per
   input state; cell_leakage_power = mean over the states. */
library (eras_ss_1p08V_125C) {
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
  cell (eras_inv_1) {
    area : 7.2576;
    cell_leakage_power : 304.164;
    leakage_power () {
      value : 132.957;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 475.371;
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
      capacitance : 0.00422735;
      rise_capacitance : 0.00422725;
      fall_capacitance : 0.00422744;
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
            "0.0307472, 0.0492134, 0.114852, 0.287687", \
            "0.0611219, 0.0844885, 0.1504, 0.323831", \
            "0.111168, 0.166863, 0.280757, 0.460589", \
            "0.164492, 0.266234, 0.488363, 0.800452" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0204625, 0.0451656, 0.13781, 0.384867", \
            "0.0357446, 0.0518459, 0.137811, 0.384868", \
            "0.0895056, 0.120564, 0.18597, 0.38961", \
            "0.181022, 0.24388, 0.370045, 0.546372" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0285689, 0.0443182, 0.100053, 0.246878", \
            "0.0589968, 0.0803222, 0.136699, 0.284035", \
            "0.113255, 0.164227, 0.268091, 0.424598", \
            "0.180718, 0.275914, 0.480499, 0.765441" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.0161192, 0.0358106, 0.109653, 0.306573", \
            "0.0306684, 0.0431213, 0.109656, 0.306572", \
            "0.0821692, 0.108571, 0.161583, 0.314084", \
            "0.173403, 0.22923, 0.336361, 0.480259" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.00176301, 0.00193338, 0.00206289, 0.00210729", \
            "0.00158475, 0.00168392, 0.00188273, 0.00202221", \
            "0.00181592, 0.00175977, 0.00176183, 0.00187288", \
            "0.00293783, 0.00264974, 0.00226989, 0.00203886" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.1, 0.4, 1.2");
          index_2 ("0.001, 0.005, 0.02, 0.06");
          values ( \
            "0.00171926, 0.00189506, 0.00201465, 0.00205322", \
            "0.00148658, 0.00161641, 0.0018436, 0.00197884", \
            "0.00171384, 0.00166471, 0.00169559, 0.00183638", \
            "0.00287961, 0.00260389, 0.00222259, 0.00200194" \
          );
        }
      }
    }
  }
  cell (eras_tap) {
    area : 7.2576;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 10.377;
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
