# ----------------------------------------------------------------------------
# liberty_cell.tcl  dfxtp_1 cell dict with its role table
# ----------------------------------------------------------------------------
name    sky130_fd_sc_hd__dfxtp_1
short   dfxtp_1
kind    plain
netlist /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
subckt  build/netlists/plain/sky130_fd_sc_hd__dfxtp_1.spice
ports   {CLK D VGND VNB VPB VPWR Q}
devices {}
nets    {}
roles   {}
node    a_466_413#
table {
    name        sky130_fd_sc_hd__dfxtp_1
    class       flip-flop
    area        20.0192
    clock       {pin CLK edge rise}
    pins {
        CLK {direction input clock true}
        D   {direction input}
        Q   {direction output function IQ}
    }
    supplies {
        VGND {pg_type primary_ground related_bias_pin VNB}
        VNB  {pg_type pwell}
        VPB  {pg_type nwell}
        VPWR {pg_type primary_power related_bias_pin VPB}
    }
    constrained {D}
    side        {}
    group       {kind ff names {IQ IQ_N} clocked_on CLK next_state D}
}
