/* Canned Liberty written for the tests (tests/cases): two cells with conditional arcs, the shape eras.char.liberty
   writes for a cell whose input toggles the output only under some side-input states (one timing and one
   internal_power group per such state, when = sdf_cond = that state).  Input of the bench's arc check
   (bench/resim.py arc_problems): case_xor2 Y = A^B (non-unate: each arc has a positive and a negative
   state) and case_maj3 CO = majority(A, B, C) (a full adder's carry: each input toggles CO only when the
   other two differ, positive in both states).  Tables are scalar: only the arcs are read. */
library (eras_cases_when) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (case_xor2) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "!B";
        cell_rise (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "!A";
        cell_rise (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0.05");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (scalar) {
          values ("0.002");
        }
        fall_power (scalar) {
          values ("0.002");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (scalar) {
          values ("0.002");
        }
        fall_power (scalar) {
          values ("0.002");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (scalar) {
          values ("0.002");
        }
        fall_power (scalar) {
          values ("0.002");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (scalar) {
          values ("0.002");
        }
        fall_power (scalar) {
          values ("0.002");
        }
      }
    }
  }
  cell (case_maj3) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (C) {
      direction : input;
      capacitance : 0.004;
    }
    pin (CO) {
      direction : output;
      function : "(A B)+(A C)+(B C)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&C";
        sdf_cond : "!B&C";
        cell_rise (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B&!C";
        sdf_cond : "B&!C";
        cell_rise (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&C";
        sdf_cond : "!A&C";
        cell_rise (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&!C";
        sdf_cond : "A&!C";
        cell_rise (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&B";
        sdf_cond : "!A&B";
        cell_rise (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&!B";
        sdf_cond : "A&!B";
        cell_rise (scalar) {
          values ("0.05");
        }
        cell_fall (scalar) {
          values ("0.05");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C";
        rise_power (scalar) {
          values ("0.002");
        }
        fall_power (scalar) {
          values ("0.002");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!C";
        rise_power (scalar) {
          values ("0.002");
        }
        fall_power (scalar) {
          values ("0.002");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&C";
        rise_power (scalar) {
          values ("0.002");
        }
        fall_power (scalar) {
          values ("0.002");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&!C";
        rise_power (scalar) {
          values ("0.002");
        }
        fall_power (scalar) {
          values ("0.002");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B";
        rise_power (scalar) {
          values ("0.002");
        }
        fall_power (scalar) {
          values ("0.002");
        }
      }
      internal_power () {
        related_pin : "C";
        when : "A&!B";
        rise_power (scalar) {
          values ("0.002");
        }
        fall_power (scalar) {
          values ("0.002");
        }
      }
    }
  }
}
