/* A small library written for the header reader's tests; its numbers are invented. */
library ("header_case") {
    define(violation_delay_degrade_pct,timing,string);
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    default_max_transition : 1.5;
    operating_conditions ("typical") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("grid_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("check_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("check_2") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2");
    }
    normalized_driver_waveform ("waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.02, 1.2");
        index_2 ("0.0, 0.5, 1.0");
        values ("0.0, 0.016666667, 0.033333333", "0.0, 1.0, 2.0");
    }
    cell ("case_dff") {
        area : 12.5;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        ff ("IQ","IQ_N") {
            clear : "!RB";
            clocked_on : "CK";
            next_state : "DIN";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CK") {
            clock : "true";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CK";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2") {
                    index_1 ("0.02, 1.2");
                    values ("0.3, 2.0");
                }
                fall_constraint ("check_2") {
                    index_1 ("0.02, 1.2");
                    values ("0.35, 2.0");
                }
            }
        }
        pin ("DIN") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2x2") {
                    index_1 ("0.02, 1.2");
                    index_2 ("0.05, 1.3");
                    values ("0.06, 0.17", "-0.02, 0.1");
                }
                fall_constraint ("check_2x2") {
                    index_1 ("0.02, 1.2");
                    index_2 ("0.05, 1.3");
                    values ("0.11, 0.32", "-0.09, 0.41");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2x2") {
                    index_1 ("0.02, 1.2");
                    index_2 ("0.05, 1.3");
                    values ("-0.03, -0.13", "0.03, -0.08");
                }
                fall_constraint ("check_2x2") {
                    index_1 ("0.02, 1.2");
                    index_2 ("0.05, 1.3");
                    values ("-0.04, -0.24", "0.07, -0.31");
                }
            }
        }
        pin ("RB") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CK";
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2x2") {
                    index_1 ("0.02, 1.2");
                    index_2 ("0.03, 1.1");
                    values ("-0.2, 0.1", "-0.4, -0.1");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2x2") {
                    index_1 ("0.02, 1.2");
                    index_2 ("0.03, 1.1");
                    values ("0.3, 0.7", "0.5, 0.9");
                }
            }
            timing () {
                related_pin : "RB";
                related_output_pin : "QO";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0;
                fall_constraint ("check_2") {
                    index_1 ("0.04, 1.2");
                    values ("0.2, 2.0");
                }
            }
        }
        pin ("QO") {
            direction : "output";
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("grid_2x3") {
                    index_1 ("0.02, 1.2");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.2, 0.3, 0.9", "0.4, 0.5, 1.1");
                }
            }
        }
    }
}
