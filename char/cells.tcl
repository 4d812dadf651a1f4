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
