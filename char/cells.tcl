# CROSSPOINT
# EN_B is the complement of EN in every legal state, so the two switch together
cell zx_xpt_1 {
    inputs {A EN EN_B}
    pairs {EN EN_B}
    outputs {
        Z {function "!A" three_state "!EN | EN_B" related {A EN EN_B}}
    }
    leakage {"!A & EN & !EN_B" "A & EN & !EN_B" "!EN & EN_B"}
}

# TAP
cell zx_tap_1 {
    inputs {}
    outputs {}
    leakage {}
}

# SENSE AMPLIFIER
# A is the row line, driven between the levels that signoff/zexbar.toml gives
# it. With EN high the feedback gate draws static current from it.
cell zx_tia_1 {
    inputs {A EN}
    outputs {
        Y {function "A & EN" related {A EN}}
    }
    leakage {"!EN" "!A & EN" "A & EN"}
}

# HARDENED FLIP-FLOP
# The reset pins are defined only when equal, so they move together. In each
# latch the first pair of storage nodes holds the stored value and the second
# its complement; the master holds the value that the next rising edge passes on.
# Races give the side states of each constrained pin against the rising clock
# edge, with the hold and scan paths taken apart, since either may be the
# slower. Pulses give side states with the stored value as IQ; with the clock
# low, D = 1 makes the master's write fight the reset pull-ups. A pin's own
# energy is split where the master follows the pin. While both resets are low
# and the clock is low, a master that takes a 1 fights the reset pull-ups, so
# that state has a leakage condition of its own, and no pin's energy is taken
# across it.
cell zx_sedfr_dice_1 {
    inputs {CLK D EN SE SI RESET_B1 RESET_B2}
    together {RESET_B1 RESET_B2}
    outputs {
        Q {function IQ related {CLK RESET_B1 RESET_B2}}
        Q_N {function IQN related {CLK RESET_B1 RESET_B2}}
    }
    ff {
        clocked_on CLK
        next_state "(SE & SI) | (!SE & EN & D) | (!SE & !EN & IQ)"
        clear "!RESET_B1 & !RESET_B2"
    }
    storage {
        slave {{s1 s3} {s0 s2}}
        master {{m1 m3} {m0 m2}}
    }
    races {
        D {{SE 0 EN 1 SI 0}}
        SI {{SE 1 EN 0 D 0}}
        SE {{EN 1 D 0 SI 1} {EN 1 D 1 SI 0} {EN 0 D 0 SI 0} {EN 0 D 0 SI 1}}
        EN {{SE 0 D 0 SI 0} {SE 0 D 1 SI 0}}
        RESET_B1 {{SE 0 EN 1 D 1 SI 0}}
    }
    pulses {
        CLK {{SE 0 EN 1 SI 0 D 0 IQ 1} {SE 0 EN 1 SI 0 D 1 IQ 0}}
        RESET_B1 {{CLK 0 SE 0 EN 1 D 1 SI 0 IQ 1} {CLK 1 SE 0 EN 1 D 1 SI 0 IQ 1}}
    }
    energy {
        CLK {"RESET_B1 & RESET_B2"}
        D {"RESET_B1 & RESET_B2 & !CLK & !SE & EN" "RESET_B1 & RESET_B2 & (CLK | SE | !EN)"}
        SI {"RESET_B1 & RESET_B2 & !CLK & SE" "RESET_B1 & RESET_B2 & (CLK | !SE)"}
        SE {"RESET_B1 & RESET_B2 & !CLK" "RESET_B1 & RESET_B2 & CLK"}
        EN {"RESET_B1 & RESET_B2 & !CLK & !SE" "RESET_B1 & RESET_B2 & (CLK | SE)"}
        RESET_B1 {"CLK | !(SE & SI | !SE & EN & D)"}
        RESET_B2 {"CLK | !(SE & SI | !SE & EN & D)"}
    }
    leakage {
        "!RESET_B1 & !RESET_B2 & (CLK | !(SE & SI | !SE & EN & D))"
        "!RESET_B1 & !RESET_B2 & !CLK & (SE & SI | !SE & EN & D)"
        "RESET_B1 & RESET_B2 & !Q"
        "RESET_B1 & RESET_B2 & Q"
    }
}
