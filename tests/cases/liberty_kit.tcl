# ----------------------------------------------------------------------------
# liberty_kit.tcl  kit dict at tt with the shipped header conventions
# ----------------------------------------------------------------------------
name    sky130A
root    /opt/pdk/sky130A
lib     combined
corner  tt
temp    25.0
vdd     1.8
models  {/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt}
spice   /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
liberty /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
lef     /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
stem    tt_025C_1v80
header {
    attributes {
        time_unit                     1ns
        voltage_unit                  1V
        current_unit                  1mA
        leakage_power_unit            1nW
        pulling_resistance_unit       1kohm
        input_threshold_pct_fall      50.000000000
        input_threshold_pct_rise      50.000000000
        output_threshold_pct_fall     50.000000000
        output_threshold_pct_rise     50.000000000
        slew_lower_threshold_pct_fall 20.000000000
        slew_lower_threshold_pct_rise 20.000000000
        slew_upper_threshold_pct_fall 80.00000000
        slew_upper_threshold_pct_rise 80.00000000
        slew_derate_from_library      1.0000000000
        nom_process                   1.0000000000
        nom_temperature               25.000000000
        nom_voltage                   1.8000000000
        default_max_transition        1.5000000000
        delay_model                   table_lookup
        default_operating_conditions  tt_025C_1v80
        driver_model                  ramp
    }
    capacitive_load_unit {1.0000000000 pf}
    time_scale           1e-9
    cap_scale            1e-12
    operating_conditions {
        name        tt_025C_1v80
        voltage     1.8000000000
        process     1.0000000000
        temperature 25.000000000
        tree_type   balanced_tree
    }
    driver_waveform {
        template  driver_waveform_template
        variables {input_net_transition normalized_voltage}
        name      ramp
        index_1   {0.0100000000 0.0230506000 0.0531329000 0.1224745000 0.2823108000 0.5000000000 0.6507428000 1.5000000000}
        index_2   {0.0000000000 0.5000000000 1.0000000000}
        values {
            {0.0000000000 0.0083333333 0.0166666670}
            {0.0000000000 0.0192088180 0.0384176350}
            {0.0000000000 0.0442774400 0.0885548810}
            {0.0000000000 0.1020620700 0.2041241500}
            {0.0000000000 0.2352590100 0.4705180100}
            {0.0000000000 0.4166666700 0.8333333300}
            {0.0000000000 0.5422856800 1.0845714000}
            {0.0000000000 1.2500000000 2.5000000000}
        }
    }
    voltage_map {
        VSS      0.0000000000
        KAPWR    1.8000000000
        LOWLVPWR 1.8000000000
        VGND     0.0000000000
        VNB      0.0000000000
        VPB      1.8000000000
        VPWR     1.8000000000
        VPWRIN   1.8000000000
    }
}
