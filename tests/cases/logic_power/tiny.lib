library (tiny) {
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 2.0;
  cell ("inv") {
    cell_leakage_power : 4.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
      internal_power () {
        rise_power ("scalar") {
          index_1 ("0.01, 1.0");
          values ("0.001, 0.003");
        }
        fall_power ("scalar") {
          index_1 ("0.01, 1.0");
          values ("0.002, 0.002");
        }
      }
    }
    pin ("Y") {
      direction : "output";
      internal_power () {
        rise_power ("table") {
          index_1 ("0.01, 1.0");
          index_2 ("0.0, 0.01");
          values ("0.010, 0.030", \
                  "0.012, 0.032");
        }
        fall_power ("table") {
          index_1 ("0.01, 1.0");
          index_2 ("0.0, 0.01");
          values ("0.001, 0.002", \
                  "0.001, 0.002");
        }
        related_pin : "A";
      }
    }
  }
  cell ("flop") {
    cell_leakage_power : 30.0;
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.003;
      internal_power () {
        rise_power ("scalar") {
          index_1 ("0.01, 1.0");
          values ("0.004, 0.004");
        }
        fall_power ("scalar") {
          index_1 ("0.01, 1.0");
          values ("0.002, 0.002");
        }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.001;
    }
    pin ("Q") {
      direction : "output";
      internal_power () {
        rise_power ("table") {
          index_1 ("0.01, 1.0");
          index_2 ("0.0, 0.01");
          values ("0.020, 0.040", \
                  "0.020, 0.040");
        }
        related_pin : "CLK";
      }
    }
  }
}
