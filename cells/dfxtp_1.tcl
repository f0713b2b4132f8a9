# ----------------------------------------------------------------------------
# dfxtp_1.tcl  role table of the rising-edge D flip-flop
# ----------------------------------------------------------------------------
name         sky130_fd_sc_hd__dfxtp_1
class        flip-flop
clock        {pin CLK edge rise}
constrained  {D}
side         {}

# Liberty pins and groups
pins {
    CLK  {direction input clock true}
    D    {direction input}
    Q    {direction output function IQ}
}
supplies {
    VGND {pg_type primary_ground}
    VNB  {pg_type pwell}
    VPB  {pg_type nwell}
    VPWR {pg_type primary_power}
}
group {kind ff names {IQ IQ_N} clocked_on CLK next_state D}

# Storage loops
storage {master a_466_413# slave a_891_413#}

# State with CLK low before the rising edge
levels {
    a_466_413#   !D
    a_634_159#   D
    a_891_413#   Q
    a_1059_315#  !Q
}

# Master restoring paths, rail first
roles {
    master_pd {
        {gate D          diff {VGND a_381_47#}        family nfet_01v8}
        {gate a_27_47#   diff {a_381_47# a_466_413#}  family special_nfet_01v8}
        {gate a_193_47#  diff {a_381_47# a_466_413#}  family pfet_01v8_hvt}
    }
    master_pu {
        {gate D          diff {VPWR a_381_47#}        family pfet_01v8_hvt}
        {gate a_193_47#  diff {a_381_47# a_466_413#}  family pfet_01v8_hvt}
        {gate a_27_47#   diff {a_381_47# a_466_413#}  family special_nfet_01v8}
    }
}

# Input stage devices M1 to M4 as named in Analysis and Optimization of
# Sequential Circuit Elements to Combat Single-Event Timing Upsets, section
# IV.A. M1 and M4 are the data devices, M2 and M3 the clocked devices.
aliases {
    M1 {gate D          diff {VPWR a_381_47#}        family pfet_01v8_hvt}
    M2 {gate a_193_47#  diff {a_381_47# a_466_413#}  family pfet_01v8_hvt}
    M3 {gate a_27_47#   diff {a_381_47# a_466_413#}  family special_nfet_01v8}
    M4 {gate D          diff {VGND a_381_47#}        family nfet_01v8}
}
