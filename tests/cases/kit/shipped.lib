/* demo library in picoseconds and femtofarads, with combinational cells for the shipped-table reader */
library ("demo_lib") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit(1.0, "ff");
    default_max_transition : 1500.0;
    default_operating_conditions : "typ";
    operating_conditions ("fast") {
        voltage : 1.95;
        process : 1.0;
        temperature : -40.0;
    }
    operating_conditions ("typ") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }
    lu_table_template ("load_first") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2");
        index_2("10, 20");
    }
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("ramp_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("ramp_template") {
        index_1("10, 100");
        index_2("0, 1");
        driver_waveform_name : "ramp";
        values("0, 16.6666667", \
               "0, 166.666667");
    }
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 40;
    output_threshold_pct_rise : 60;
    slew_lower_threshold_pct_fall : 10;
    slew_lower_threshold_pct_rise : 10;
    slew_upper_threshold_pct_fall : 90;
    slew_upper_threshold_pct_rise : 90;
    slew_derate_from_library : 0.5;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;

    cell ("demo_inv") {
        area : 2.0;
        pin ("A") {
            direction : "input";
            capacitance : 2.5;
            rise_capacitance : 2.6;
            fall_capacitance : 2.4;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                /* load on index_1, as the template has it */
                cell_rise ("load_first") {
                    index_1("1, 4");
                    index_2("10, 700");
                    values("11, 12", "13, 14");
                }
                cell_fall ("load_first") {
                    index_1("1, 4");
                    index_2("10, 700");
                    values("21, 22", "23, 24");
                }
                rise_transition ("load_first") {
                    index_1("1, 4");
                    index_2("10, 700");
                    values("31, 32", "33, 34");
                }
                fall_transition ("load_first") {
                    index_1("1, 4");
                    index_2("10, 700");
                    values("41, 42", "43, 44");
                }
            }
        }
    }
    cell ("demo_buf") {
        area : 2.0;
        pin ("A") {
            direction : "input";
            capacitance : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("load_first") {
                    values("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("demo_when") {
        area : 2.0;
        pin ("A") {
            direction : "input";
            capacitance : 1.5;
        }
        pin ("B") {
            direction : "input";
            capacitance : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "B";
                cell_rise ("load_first") {
                    values("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("demo_garbled") {
        area : 2.0;
        pin ("A") {
            direction : "input";
            rise_capacitance : 1.5x;
            fall_capacitance : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("load_first") {
                    values("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("demo_short") {
        area : 2.0;
        pin ("A") {
            direction : "input";
            capacitance : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("load_first") {
                    values("1, 2", "3");
                }
            }
        }
    }
}
