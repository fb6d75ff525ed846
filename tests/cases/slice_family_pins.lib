/* Canned Liberty written for the tests (tests/cases): the pin groups of the slice-family cells in the shape
   eras.char.liberty writes them (issue 6), no tables.  Input of the view checks (tests/viewcheck.py,
   tests/lefcheck.py) read beside the committed CDL and LEF: a tie's output is the constant "1" / "0"
   (its LEF CLASS CORE TIEHIGH / TIELOW), a fill has supplies only (CORE SPACER), and a gated slice has
   VDDV as its primary power and VDD as the NWell bias (pg_type nwell, related_bias_pin), which LEF
   calls USE POWER both. */
library (eras_cases_slice_family) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VDDV, 1.2);
  cell (eras_tiehi) {
    area : 7.2576;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "1";
    }
  }
  cell (eras_tielo) {
    area : 7.2576;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "0";
    }
  }
  cell (eras_fill_1) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (eras_ginv_1) {
    area : 7.2576;
    pg_pin (VDDV) {
      voltage_name : VDDV;
      pg_type : primary_power;
      related_bias_pin : "VDD";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDDV";
      related_ground_pin : "VSS";
      related_bias_pin : "VDD";
      capacitance : 0.0044;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDDV";
      related_ground_pin : "VSS";
      related_bias_pin : "VDD";
      function : "!A";
    }
  }
}
