cell probe_xpt {
    inputs {A EN EN_B}
    pairs {EN EN_B}
    outputs {
        Z {function "!A" three_state "!EN | EN_B" related {A EN EN_B}}
    }
    leakage {"!EN & EN_B"}
}
cell probe_and {
    inputs {A EN}
    outputs {
        Y {function "A & EN" related {A EN}}
    }
    leakage {}
}
