# ----------------------------------------------------------------------------
# cell_dfxtp_1_renamed.tcl  dfxtp_1 role table with the renamed nets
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
storage {master mstore slave sstore}

# State with CLK low before the rising edge
levels {
    mstore  !D
    mbar    D
    sstore  Q
    sbar    !Q
}

# Master restoring paths, rail first
roles {
    master_pd {
        {gate D     diff {VGND a_381_47}     family nfet_01v8}
        {gate clkn  diff {a_381_47 mstore}   family special_nfet_01v8}
        {gate clkp  diff {a_381_47 mstore}   family pfet_01v8_hvt}
    }
    master_pu {
        {gate D     diff {VPWR a_381_47}     family pfet_01v8_hvt}
        {gate clkp  diff {a_381_47 mstore}   family pfet_01v8_hvt}
        {gate clkn  diff {a_381_47 mstore}   family special_nfet_01v8}
    }
}

# Input stage devices
aliases {
    M1 {gate D     diff {VPWR a_381_47}     family pfet_01v8_hvt}
    M2 {gate clkp  diff {a_381_47 mstore}   family pfet_01v8_hvt}
    M3 {gate clkn  diff {a_381_47 mstore}   family special_nfet_01v8}
    M4 {gate D     diff {VGND a_381_47}     family nfet_01v8}
}
