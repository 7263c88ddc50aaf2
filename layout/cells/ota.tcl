# The OTA: a folded cascode with a PMOS input pair, boosted NMOS cascodes, cascoded PMOS loads, a CMFB
# pair steering part of the folding sinks, the common-mode averager, and the bias branch from IBIAS with
# its start-up.
# Tiers from the top: the start-up's long PMOS in an n-well on VDD under the buses, the start-up's NMOS
# in a p-tap ring of their own, the PMOS sources (tail, loads and bias PMOS, then the loads' cascodes) in
# an n-well on VDD, the input pair in its own n-well on TAIL, the boosters' PMOS pairs in two n-wells on
# their sources, every other NMOS in one p-tap ring with the boosters and the cascodes at its top, the
# averager, and the CMFB pair in an n-well on CT. The outputs and the folding nodes thus run the shortest
# way between their tiers.
# Nets of the P half (INN, FOLDP, GP, BAP, BTP, LP, OUTP) take their spines and buses at the left and
# those of the N half at the right, each in the slot that mirrors its partner's. Every matched group is
# a mirrored common centroid, in which each device of a P and N pair is the other's mirror image. Bias
# devices of one unit fill spare slots and are held to no centre.
proc cell::ota {sizes} {
    # P and N nets trade places in the tracks of every other row. In the pair's gate channels the body
    # track of the dummies' gates stands between the two inputs, and the body track of the channel
    # below them between the inputs and the folding nodes.
    set partners {INN INP INP INN FOLDP FOLDN FOLDN FOLDP OUTP OUTN OUTN OUTP LP LN LN LP BTP BTN BTN BTP
        GP GN GN GP BAP BAN BAN BAP CDA VCMFB VCMFB CDA YA YB YB YA MID VREF VREF MID}

    set ota [sizes::require $sizes ota {
        tail_w tail_l source_w source_l pcascode_w pcascode_l sink_w sink_l ncascode_w ncascode_l
        booster_w booster_l booster_load_w booster_load_l cmfb_w cmfb_l reference_w reference_l
        startup_w startup_l averager_w averager_l bypass_side
    } {
        pair_units tail_units load_units load_cascode_units sink_units cmfb_sink_units cmfb_diode_units
        ncascode_units cmfb_units cmfb_tail_units bias_sink_units booster_tail_units
    }]
    set pair [sizes::require $sizes pair {w l}]
    if {[dict get $ota tail_units] % 2} {
        error "ota: ota(tail_units) is [dict get $ota tail_units], not even, so the tail has no common centroid"
    }
    if {[dict get $ota booster_tail_units] != 2 || [dict get $ota bias_sink_units] != 4} {
        error "ota: the layout places two booster tail units and four bias sink units, not\
            [dict get $ota booster_tail_units] and [dict get $ota bias_sink_units]"
    }

    # START-UP
    # MUP is 20 um long, so its row between two dummies is more than twice as wide as any other block.
    # Its block stands at the top under the buses, so that it costs the cell no width.
    set startup_source [dict create \
        name ota_startup_source \
        device pfet_01v8 \
        mirrored 1 \
        body VDD \
        ports {START VSS VDD} \
        right {START} \
        groups [list [dict create name startup w [dict get $ota startup_w] l [dict get $ota startup_l] \
            slots {{MUP}} devices [dict create MUP [dict create units 1 d START g VSS s VDD]]]]]

    # MUS and MUK take a block of their own, since a spine of START in the NMOS block would widen its ring
    # at one side and leave the N-diffusion of its middle column more than 15 um from the p-tap (LU.2).
    set startup_sinks [dict create \
        name ota_startup_sinks \
        device nfet_01v8 \
        mirrored 1 \
        body VSS \
        ports {START V1 VBP VSS} \
        right {START V1} \
        groups [list [dict create name startup w [dict get $ota reference_w] l [dict get $ota reference_l] \
            slots {{MUK MUS}} matched {} devices [dict create \
            MUK [dict create units 1 d VBP g START s VSS] \
            MUS [dict create units 1 d START g V1 s VSS]]]]]

    # PMOS SOURCES
    set load [dict get $ota load_units]
    set load_cascode [dict get $ota load_cascode_units]
    set tail [dict get $ota tail_units]
    set cmfb_tail [dict get $ota cmfb_tail_units]
    set pcascode [placement::fill [placement::mirrored [list MQP MQN $load_cascode] {} 2 \
        [expr {$load_cascode + 1}]] [list MPDC [list 0 [expr {$load_cascode / 2}]]]]
    set source [placement::mirrored [list MLP MLN $load] [list MCT $cmfb_tail] 4 [expr {(2 * $load + $cmfb_tail) / 4 + 2}]]
    set middle [expr {([dict get $source columns] - 1) / 2}]
    set last [expr {[dict get $source columns] - 1}]
    set source [placement::fill $source [list MBTP {0 0 3 0} MBTN [list 0 $last 3 $last] \
        MPC [list 0 $middle] MPD [list 1 $middle] MPH [list 2 $middle]]]
    set sources_ports {OUTP OUTN LP LN BTP BTN TAIL VBPC VBP V1 CT ZP VDD}
    set sources [dict create \
        name ota_sources \
        device pfet_01v8 \
        mirrored 1 \
        body VDD \
        ports $sources_ports \
        orders [cell::alternating $sources_ports $partners] \
        right {OUTN LN BTN VBPC V1 ZP} \
        groups [list \
            [dict create name tail w [dict get $ota tail_w] l [dict get $ota tail_l] \
                slots [dict get [placement::mirrored {} [list MT $tail] 4 [expr {($tail + 3) / 4}]] slots] \
                devices [dict create MT [dict create units $tail d TAIL g VBP s VDD]]] \
            [dict create name source w [dict get $ota source_w] l [dict get $ota source_l] \
                slots [dict get $source slots] matched {MLP MLN MCT} mirror {MLP MLN MBTP MBTN} \
                devices [dict create \
                MLP [dict create units $load d LP g VBP s VDD] \
                MLN [dict create units $load d LN g VBP s VDD] \
                MCT [dict create units $cmfb_tail d CT g VBP s VDD] \
                MBTP [dict create units 2 d BTP g VBP s VDD] \
                MBTN [dict create units 2 d BTN g VBP s VDD] \
                MPD [dict create units 1 d ZP g VBP s VDD] \
                MPH [dict create units 1 d V1 g VBP s VDD] \
                MPC [dict create units 1 d VBPC g VBPC s VDD]]] \
            [dict create name pcascode w [dict get $ota pcascode_w] l [dict get $ota pcascode_l] \
                slots [dict get $pcascode slots] matched {MQP MQN} mirror {MQP MQN} devices [dict create \
                MQP [dict create units $load_cascode d OUTP g VBPC s LP] \
                MQN [dict create units $load_cascode d OUTN g VBPC s LN] \
                MPDC [dict create units 1 d VBP g VBPC s ZP]]]]]

    # INPUT PAIR
    set units [dict get $ota pair_units]
    set input_ports {INN INP FOLDP FOLDN TAIL}
    set input [dict create \
        name ota_pair \
        device pfet_01v8 \
        mirrored 1 \
        body TAIL \
        ports $input_ports \
        orders [cell::alternating {FOLDP FOLDN INN TAIL INP} $partners] \
        right {INP FOLDN} \
        groups [list [dict create name pair w [dict get $pair w] l [dict get $pair l] \
            slots [dict get [placement::mirrored [list M2 M1 $units] {} 8 [expr {$units / 4}]] slots] \
            mirror {M2 M1} devices [dict create \
            M1 [dict create units $units d FOLDN g INP s TAIL] \
            M2 [dict create units $units d FOLDP g INN s TAIL]]]]]

    # BOOSTER PMOS
    # Each booster's PMOS pair sits in its own n-well on its source, the P side's at the left as the
    # mirror image of the N side's.
    set booster_p [dict create \
        name ota_booster_p \
        device pfet_01v8 \
        mirrored 1 \
        body BTP \
        ports {GP FOLDP BAP VFR BTP} \
        groups [list [dict create name booster w [dict get $ota booster_w] l [dict get $ota booster_l] \
            slots {{MBBP MBAP}} matched {} devices [dict create \
            MBBP [dict create units 1 d GP g FOLDP s BTP] \
            MBAP [dict create units 1 d BAP g VFR s BTP]]]]]
    set booster_n [dict create \
        name ota_booster_n \
        device pfet_01v8 \
        mirrored 1 \
        body BTN \
        ports {GN FOLDN BAN VFR BTN} \
        right {GN FOLDN BAN VFR} \
        groups [list [dict create name booster w [dict get $ota booster_w] l [dict get $ota booster_l] \
            slots {{MBAN MBBN}} matched {} devices [dict create \
            MBAN [dict create units 1 d BAN g VFR s BTN] \
            MBBN [dict create units 1 d GN g FOLDN s BTN]]]]]

    # CMFB PAIR
    set cmfb_units [dict get $ota cmfb_units]
    set cmfb_ports {CDA VCMFB MID VREF CT}
    set cmfb [dict create \
        name ota_cmfb \
        device pfet_01v8 \
        mirrored 1 \
        body CT \
        ports $cmfb_ports \
        orders [cell::alternating $cmfb_ports $partners] \
        right {VCMFB} \
        groups [list [dict create name cmfb w [dict get $ota cmfb_w] l [dict get $ota cmfb_l] \
            slots [dict get [placement::mirrored [list MCA MCB $cmfb_units] {} 2 $cmfb_units] slots] \
            mirror {MCA MCB} devices [dict create \
            MCA [dict create units $cmfb_units d CDA g MID s CT] \
            MCB [dict create units $cmfb_units d VCMFB g VREF s CT]]]]]

    # NMOS
    set ncascode [dict get $ota ncascode_units]
    set diode [dict get $ota cmfb_diode_units]
    set cascodes [placement::fill [placement::mirrored [list MKP MKN $ncascode MCAC MCBC $diode] {} 2 \
        [expr {$ncascode + $diode + 1}]] [list MNPC [list 0 [expr {($ncascode + $diode) / 2}]] \
        MRC [list 1 [expr {($ncascode + $diode) / 2}]]]]
    set sink [dict get $ota sink_units]
    set steered [dict get $ota cmfb_sink_units]
    set sinks [placement::mirrored [list MSP MSN $sink MCP MCN $steered MCDA MCDB $diode] {} 4 \
        [expr {($sink + $steered + $diode) / 2 + 1}]]
    set middle [expr {([dict get $sinks columns] - 1) / 2}]
    set sinks [placement::fill $sinks [list MNC [list 0 $middle 1 $middle 2 $middle 3 $middle]]]
    set nmos_ports {OUTP OUTN FOLDP FOLDN GP GN BAP BAN CDA VCMFB YA YB VFR IBIAS VBP V1 XP VBPC VSS}
    set nmos [dict create \
        name ota_sinks \
        device nfet_01v8 \
        mirrored 1 \
        body VSS \
        ports $nmos_ports \
        orders [cell::alternating $nmos_ports $partners] \
        right {OUTN FOLDN GN BAN VCMFB YB IBIAS V1 VBPC} \
        groups [list \
            [dict create name booster w [dict get $ota booster_load_w] l [dict get $ota booster_load_l] \
                slots {{MBOP MBMP MBMN MBON}} matched {} mirror {MBOP MBON MBMP MBMN} devices [dict create \
                MBOP [dict create units 1 d GP g BAP s VSS] \
                MBMP [dict create units 1 d BAP g BAP s VSS] \
                MBMN [dict create units 1 d BAN g BAN s VSS] \
                MBON [dict create units 1 d GN g BAN s VSS]]] \
            [dict create name cascode w [dict get $ota ncascode_w] l [dict get $ota ncascode_l] \
                slots [dict get $cascodes slots] matched {MKP MKN MCAC MCBC} mirror {MKP MKN MCAC MCBC} \
                devices [dict create \
                MKP [dict create units $ncascode d OUTP g GP s FOLDP] \
                MKN [dict create units $ncascode d OUTN g GN s FOLDN] \
                MCAC [dict create units $diode d CDA g V1 s YA] \
                MCBC [dict create units $diode d VCMFB g V1 s YB] \
                MNPC [dict create units 1 d VBP g V1 s XP] \
                MRC [dict create units 1 d IBIAS g V1 s VFR]]] \
            [dict create name sink w [dict get $ota sink_w] l [dict get $ota sink_l] \
                slots [dict get $sinks slots] matched {MSP MSN MCP MCN MCDA MCDB} \
                mirror {MSP MSN MCP MCN MCDA MCDB} devices [dict create \
                MSP [dict create units $sink d FOLDP g IBIAS s VSS] \
                MSN [dict create units $sink d FOLDN g IBIAS s VSS] \
                MCP [dict create units $steered d FOLDP g VCMFB s VSS] \
                MCN [dict create units $steered d FOLDN g VCMFB s VSS] \
                MCDA [dict create units $diode d YA g CDA s VSS] \
                MCDB [dict create units $diode d YB g VCMFB s VSS] \
                MNC [dict create units 4 d VBPC g IBIAS s VSS]]] \
            [dict create name bias w [dict get $ota sink_w] l [dict get $ota sink_l] slots {{MRS MNP}} \
                matched {} mirror {MRS MNP} devices [dict create \
                MRS [dict create units 1 d VFR g IBIAS s VSS] \
                MNP [dict create units 1 d XP g IBIAS s VSS]]] \
            [dict create name reference w [dict get $ota reference_w] l [dict get $ota reference_l] \
                slots {{MNH}} devices [dict create MNH [dict create units 1 d V1 g V1 s VSS]]]]]

    # AVERAGER
    # The averager stands no wider than the NMOS block, so that the buses stand close to every block.
    set averager [dict create name ota_averager w [dict get $ota averager_w] l [dict get $ota averager_l] \
        side [dict get $ota bypass_side] widest 24 nets {left OUTP right OUTN middle MID body VSS}]

    return [dict create \
        name ota \
        ports {INP INN OUTP OUTN MID VREF IBIAS VDD VSS} \
        buses {
            left {VSS OUTP VDD TAIL FOLDP VBP GP BTP BAP VFR INN MID CT CDA VREF}
            right {VSS OUTN VDD TAIL FOLDN V1 GN BTN BAN VFR INP MID IBIAS VBPC VCMFB START}
        } \
        bus_pitch 1.2 \
        bus_widths {VDD 4.0 VSS 4.0} \
        tiers [list \
            [list [dict create kind array description $startup_source body_exits {left right} under_buses 1]] \
            [list [dict create kind array description $startup_sinks body_exits {left right}]] \
            [list [dict create kind array description $sources body_exits {left right}]] \
            [list [dict create kind array description $input body_exits {left right}]] \
            [list [dict create kind array description $booster_p body_exits {left}] \
                [dict create kind array description $booster_n body_exits {right}]] \
            [list [dict create kind array description $nmos body_exits {left right}]] \
            [list [dict create kind averager spec $averager]] \
            [list [dict create kind array description $cmfb body_exits {left}]]]]
}

# TRACK ORDERS
# An order, then the same with each net of a pair in its partner's place.
proc cell::alternating {order partners} {
    return [list $order [lmap net $order {expr {[dict exists $partners $net] ? [dict get $partners $net] : $net}}]]
}
