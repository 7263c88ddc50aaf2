# The reference mirror: IREF in, I_R out and N*I_R out, sunk by an NMOS cascoded mirror and sourced by a
# PMOS one, each in its own guard ring.
# The NMOS mirror takes IREF into MN_IN under a low-voltage cascode, whose drain is the mirror gate. MN_IR
# and MN_NIR sink I_R and N*I_R, and MN_FEED feeds the PMOS input, whose drain VGP is in turn the PMOS
# mirror gate. MP_IR sources I_R without a cascode, and MP_NIR sources N*I_R. The diodes MNB and MPB set
# the cascode gates VCN and VCP, fed by MP_BN and by the plain NMOS output MN_BIAS.
# The NMOS mirror sits at the bottom with its mirror group lowest, and the PMOS mirror above it with its
# mirror group highest, so that the bias groups face each other. VCN, VCP and VGP take the first three
# spines at the left in both mirrors and cross between them on metal3.
proc cell::reference_mirror {sizes} {
    set mirror [sizes::require $sizes mirror {w l cascode_w cascode_l bias_w bias_l} \
        {ir_units nir_units bias_units bias_feed_units} {n_device p_device}]
    set ir [dict get $mirror ir_units]
    set nir [dict get $mirror nir_units]
    set bias [dict get $mirror bias_units]
    set feed [dict get $mirror bias_feed_units]
    set unit [dict create w [dict get $mirror w] l [dict get $mirror l]]
    set cascode [dict create w [dict get $mirror cascode_w] l [dict get $mirror cascode_l] rows 1]
    set bias_unit [dict create w [dict get $mirror bias_w] l [dict get $mirror bias_l] rows 1]

    set nmos [dict create \
        name reference_mirror_n \
        device [dict get $mirror n_device] \
        body VSS \
        gate IREF \
        cascode_gate VCN \
        ports {VCN VCP VGP IREF SINK_IR SINK_NIR VSS} \
        right {IREF SINK_IR SINK_NIR XIR XNIR} \
        stack {bias cascode mirror} \
        mirror [dict merge $unit {rows 3}] \
        cascode $cascode \
        bias [dict merge $bias_unit [dict create devices [dict create \
            MNB [dict create units $bias d VCN g VCN s VSS]]]] \
        outputs [dict create \
            MN_IN [dict create units $ir d IREF cascode MNC_IN node XIN] \
            MN_IR [dict create units $ir d SINK_IR cascode MNC_IR node XIR] \
            MN_NIR [dict create units $nir d SINK_NIR cascode MNC_NIR node XNIR] \
            MN_FEED [dict create units $ir d VGP cascode MNC_FEED node XFEED] \
            MN_BIAS [dict create units $feed d VCP]]]

    set pmos [dict create \
        name reference_mirror_p \
        device [dict get $mirror p_device] \
        body VDD \
        gate VGP \
        cascode_gate VCP \
        ports {VCN VCP VGP SOURCE_IR SOURCE_NIR VDD} \
        right {SOURCE_IR SOURCE_NIR XPNIR} \
        stack {mirror cascode bias} \
        mirror [dict merge $unit {rows 2}] \
        cascode $cascode \
        bias [dict merge $bias_unit [dict create devices [dict create \
            MPB [dict create units $bias d VCP g VCP s VDD] \
            MP_BN [dict create units $feed d VCN g VCP s VDD]]]] \
        outputs [dict create \
            MP_IN [dict create units $ir d VGP cascode MPC_IN node XPIN] \
            MP_IR [dict create units $ir d SOURCE_IR] \
            MP_NIR [dict create units $nir d SOURCE_NIR cascode MPC_NIR node XPNIR]]]

    return [dict create \
        name reference_mirror \
        ports {IREF SOURCE_IR SINK_IR SOURCE_NIR SINK_NIR VDD VSS} \
        mirrors [list $nmos $pmos]]
}
