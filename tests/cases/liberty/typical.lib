library (qu_hv_typ_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 3.3;
  nom_temperature : 25;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
    index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0500, 0.5000, 2.0000");
    index_2 ("0.0500, 0.5000, 2.0000");
  }

  /* Each table holds its own value at index (1, 1) and other values around it. */
  cell (qu_hv_tap) {
    area : 1.4400;
    dont_touch : true;
  }

  cell (qu_hv_inv_1) {
    area : 5.7600;
    pin (A) {
      direction : input;
      capacitance : 0.0042;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.1000;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.1130, 0.1330, 0.1530, 0.1730, 0.1930", \
                  "0.1630, 0.1830, 0.2030, 0.2230, 0.2430", \
                  "0.2130, 0.2330, 0.2530, 0.2730, 0.2930", \
                  "0.2630, 0.2830, 0.3030, 0.3230, 0.3430", \
                  "0.3130, 0.3330, 0.3530, 0.3730, 0.3930");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.0760, 0.0960, 0.1160, 0.1360, 0.1560", \
                  "0.1260, 0.1460, 0.1660, 0.1860, 0.2060", \
                  "0.1760, 0.1960, 0.2160, 0.2360, 0.2560", \
                  "0.2260, 0.2460, 0.2660, 0.2860, 0.3060", \
                  "0.2760, 0.2960, 0.3160, 0.3360, 0.3560");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.1800, 0.2000, 0.2200, 0.2400, 0.2600", \
                  "0.2300, 0.2500, 0.2700, 0.2900, 0.3100", \
                  "0.2800, 0.3000, 0.3200, 0.3400, 0.3600", \
                  "0.3300, 0.3500, 0.3700, 0.3900, 0.4100", \
                  "0.3800, 0.4000, 0.4200, 0.4400, 0.4600");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.1200, 0.1400, 0.1600, 0.1800, 0.2000", \
                  "0.1700, 0.1900, 0.2100, 0.2300, 0.2500", \
                  "0.2200, 0.2400, 0.2600, 0.2800, 0.3000", \
                  "0.2700, 0.2900, 0.3100, 0.3300, 0.3500", \
                  "0.3200, 0.3400, 0.3600, 0.3800, 0.4000");
        }
      }
    }
  }

  cell (qu_hv_dfrbp_1) {
    area : 46.0800;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_N";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0042;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0500, 0.5000, 2.0000");
          index_2 ("0.0500, 0.5000, 2.0000");
          values ("0.1020, 0.1120, 0.1220", \
                  "0.1320, 0.1420, 0.1520", \
                  "0.1620, 0.1720, 0.1820");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0500, 0.5000, 2.0000");
          index_2 ("0.0500, 0.5000, 2.0000");
          values ("0.1350, 0.1450, 0.1550", \
                  "0.1650, 0.1750, 0.1850", \
                  "0.1950, 0.2050, 0.2150");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0500, 0.5000, 2.0000");
          index_2 ("0.0500, 0.5000, 2.0000");
          values ("-0.1040, -0.0940, -0.0840", \
                  "-0.0740, -0.0640, -0.0540", \
                  "-0.0440, -0.0340, -0.0240");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0500, 0.5000, 2.0000");
          index_2 ("0.0500, 0.5000, 2.0000");
          values ("-0.0780, -0.0680, -0.0580", \
                  "-0.0480, -0.0380, -0.0280", \
                  "-0.0180, -0.0080, 0.0020");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0042;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.2800");
        }
        fall_constraint (scalar) {
          values ("0.3300");
        }
      }
    }
    pin (RESET_N) {
      direction : input;
      capacitance : 0.0042;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0500, 0.5000, 2.0000");
          index_2 ("0.0500, 0.5000, 2.0000");
          values ("0.1750, 0.1850, 0.1950", \
                  "0.2050, 0.2150, 0.2250", \
                  "0.2350, 0.2450, 0.2550");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0500, 0.5000, 2.0000");
          index_2 ("0.0500, 0.5000, 2.0000");
          values ("0.0470, 0.0570, 0.0670", \
                  "0.0770, 0.0870, 0.0970", \
                  "0.1070, 0.1170, 0.1270");
        }
      }
      timing () {
        related_pin : "RESET_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.3100");
        }
      }
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.1000;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.3420, 0.3620, 0.3820, 0.4020, 0.4220", \
                  "0.3920, 0.4120, 0.4320, 0.4520, 0.4720", \
                  "0.4420, 0.4620, 0.4820, 0.5020, 0.5220", \
                  "0.4920, 0.5120, 0.5320, 0.5520, 0.5720", \
                  "0.5420, 0.5620, 0.5820, 0.6020, 0.6220");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.3770, 0.3970, 0.4170, 0.4370, 0.4570", \
                  "0.4270, 0.4470, 0.4670, 0.4870, 0.5070", \
                  "0.4770, 0.4970, 0.5170, 0.5370, 0.5570", \
                  "0.5270, 0.5470, 0.5670, 0.5870, 0.6070", \
                  "0.5770, 0.5970, 0.6170, 0.6370, 0.6570");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.1400, 0.1600, 0.1800, 0.2000, 0.2200", \
                  "0.1900, 0.2100, 0.2300, 0.2500, 0.2700", \
                  "0.2400, 0.2600, 0.2800, 0.3000, 0.3200", \
                  "0.2900, 0.3100, 0.3300, 0.3500, 0.3700", \
                  "0.3400, 0.3600, 0.3800, 0.4000, 0.4200");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.1000, 0.1200, 0.1400, 0.1600, 0.1800", \
                  "0.1500, 0.1700, 0.1900, 0.2100, 0.2300", \
                  "0.2000, 0.2200, 0.2400, 0.2600, 0.2800", \
                  "0.2500, 0.2700, 0.2900, 0.3100, 0.3300", \
                  "0.3000, 0.3200, 0.3400, 0.3600, 0.3800");
        }
      }
      timing () {
        related_pin : "RESET_N";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.2650, 0.2850, 0.3050, 0.3250, 0.3450", \
                  "0.3150, 0.3350, 0.3550, 0.3750, 0.3950", \
                  "0.3650, 0.3850, 0.4050, 0.4250, 0.4450", \
                  "0.4150, 0.4350, 0.4550, 0.4750, 0.4950", \
                  "0.4650, 0.4850, 0.5050, 0.5250, 0.5450");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.0900, 0.1100, 0.1300, 0.1500, 0.1700", \
                  "0.1400, 0.1600, 0.1800, 0.2000, 0.2200", \
                  "0.1900, 0.2100, 0.2300, 0.2500, 0.2700", \
                  "0.2400, 0.2600, 0.2800, 0.3000, 0.3200", \
                  "0.2900, 0.3100, 0.3300, 0.3500, 0.3700");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      max_capacitance : 0.1000;
      function : "!IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.4530, 0.4730, 0.4930, 0.5130, 0.5330", \
                  "0.5030, 0.5230, 0.5430, 0.5630, 0.5830", \
                  "0.5530, 0.5730, 0.5930, 0.6130, 0.6330", \
                  "0.6030, 0.6230, 0.6430, 0.6630, 0.6830", \
                  "0.6530, 0.6730, 0.6930, 0.7130, 0.7330");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.4180, 0.4380, 0.4580, 0.4780, 0.4980", \
                  "0.4680, 0.4880, 0.5080, 0.5280, 0.5480", \
                  "0.5180, 0.5380, 0.5580, 0.5780, 0.5980", \
                  "0.5680, 0.5880, 0.6080, 0.6280, 0.6480", \
                  "0.6180, 0.6380, 0.6580, 0.6780, 0.6980");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.1600, 0.1800, 0.2000, 0.2200, 0.2400", \
                  "0.2100, 0.2300, 0.2500, 0.2700, 0.2900", \
                  "0.2600, 0.2800, 0.3000, 0.3200, 0.3400", \
                  "0.3100, 0.3300, 0.3500, 0.3700, 0.3900", \
                  "0.3600, 0.3800, 0.4000, 0.4200, 0.4400");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.1100, 0.1300, 0.1500, 0.1700, 0.1900", \
                  "0.1600, 0.1800, 0.2000, 0.2200, 0.2400", \
                  "0.2100, 0.2300, 0.2500, 0.2700, 0.2900", \
                  "0.2600, 0.2800, 0.3000, 0.3200, 0.3400", \
                  "0.3100, 0.3300, 0.3500, 0.3700, 0.3900");
        }
      }
      timing () {
        related_pin : "RESET_N";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.3260, 0.3460, 0.3660, 0.3860, 0.4060", \
                  "0.3760, 0.3960, 0.4160, 0.4360, 0.4560", \
                  "0.4260, 0.4460, 0.4660, 0.4860, 0.5060", \
                  "0.4760, 0.4960, 0.5160, 0.5360, 0.5560", \
                  "0.5260, 0.5460, 0.5660, 0.5860, 0.6060");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.1500, 0.1700, 0.1900, 0.2100, 0.2300", \
                  "0.2000, 0.2200, 0.2400, 0.2600, 0.2800", \
                  "0.2500, 0.2700, 0.2900, 0.3100, 0.3300", \
                  "0.3000, 0.3200, 0.3400, 0.3600, 0.3800", \
                  "0.3500, 0.3700, 0.3900, 0.4100, 0.4300");
        }
      }
    }
  }

  cell (qu_hv_rstsync_1) {
    area : 80.6400;
    dont_use : true;
    ff (IQ1, IQ1N) {
      clocked_on : "CLK";
      next_state : "1";
      clear : "!RESET_N";
    }
    ff (IQ2, IQ2N) {
      clocked_on : "CLK";
      next_state : "IQ1";
      clear : "!RESET_N";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0042;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.2900");
        }
        fall_constraint (scalar) {
          values ("0.3400");
        }
      }
    }
    pin (RESET_N) {
      direction : input;
      capacitance : 0.0042;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0500, 0.5000, 2.0000");
          index_2 ("0.0500, 0.5000, 2.0000");
          values ("0.1870, 0.1970, 0.2070", \
                  "0.2170, 0.2270, 0.2370", \
                  "0.2470, 0.2570, 0.2670");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0500, 0.5000, 2.0000");
          index_2 ("0.0500, 0.5000, 2.0000");
          values ("-0.0690, -0.0590, -0.0490", \
                  "-0.0390, -0.0290, -0.0190", \
                  "-0.0090, 0.0010, 0.0110");
        }
      }
      timing () {
        related_pin : "RESET_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.3200");
        }
      }
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.1000;
      function : "IQ2";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.3650, 0.3850, 0.4050, 0.4250, 0.4450", \
                  "0.4150, 0.4350, 0.4550, 0.4750, 0.4950", \
                  "0.4650, 0.4850, 0.5050, 0.5250, 0.5450", \
                  "0.5150, 0.5350, 0.5550, 0.5750, 0.5950", \
                  "0.5650, 0.5850, 0.6050, 0.6250, 0.6450");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.1300, 0.1500, 0.1700, 0.1900, 0.2100", \
                  "0.1800, 0.2000, 0.2200, 0.2400, 0.2600", \
                  "0.2300, 0.2500, 0.2700, 0.2900, 0.3100", \
                  "0.2800, 0.3000, 0.3200, 0.3400, 0.3600", \
                  "0.3300, 0.3500, 0.3700, 0.3900, 0.4100");
        }
      }
      timing () {
        related_pin : "RESET_N";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.2720, 0.2920, 0.3120, 0.3320, 0.3520", \
                  "0.3220, 0.3420, 0.3620, 0.3820, 0.4020", \
                  "0.3720, 0.3920, 0.4120, 0.4320, 0.4520", \
                  "0.4220, 0.4420, 0.4620, 0.4820, 0.5020", \
                  "0.4720, 0.4920, 0.5120, 0.5320, 0.5520");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0500, 0.2000, 0.5000, 1.0000, 2.0000");
          index_2 ("0.0010, 0.0050, 0.0200, 0.0500, 0.1000");
          values ("0.0800, 0.1000, 0.1200, 0.1400, 0.1600", \
                  "0.1300, 0.1500, 0.1700, 0.1900, 0.2100", \
                  "0.1800, 0.2000, 0.2200, 0.2400, 0.2600", \
                  "0.2300, 0.2500, 0.2700, 0.2900, 0.3100", \
                  "0.2800, 0.3000, 0.3200, 0.3400, 0.3600");
        }
      }
    }
  }
}
