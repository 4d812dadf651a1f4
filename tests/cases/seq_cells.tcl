cell probe_flop {
    inputs {CLK D SE RESET_B}
    outputs {
        Q {function IQ related {CLK RESET_B}}
    }
    ff {
        clocked_on CLK
        next_state "!SE & D"
        clear "!RESET_B"
    }
    storage {
        slave {{s1} {s0}}
        master {{m1} {m0}}
    }
    races {
        D {{SE 0}}
        RESET_B {{SE 0 D 1}}
    }
    pulses {
        CLK {{SE 0 D 1 IQ 0}}
        RESET_B {{CLK 0 SE 0 D 0 IQ 1}}
    }
    energy {CLK {RESET_B} D {1} SE {1} RESET_B {1}}
    leakage {"RESET_B & !Q" "RESET_B & Q"}
}
cell probe_flop_idle {
    inputs {CLK D SE SI RESET_B}
    outputs {
        Q {function IQ related {CLK RESET_B}}
    }
    ff {
        clocked_on CLK
        next_state "SE & SI | !SE & D"
        clear "!RESET_B"
    }
    storage {
        slave {{s1} {s0}}
        master {{m1} {m0}}
    }
    races {
        D {{SE 1 SI 0}}
    }
}
cell probe_flop_noiq {
    inputs {CLK D RESET_B}
    outputs {
        Q {function IQ related {CLK}}
    }
    ff {
        clocked_on CLK
        next_state "D"
        clear "!RESET_B"
    }
    storage {
        slave {{s1} {s0}}
        master {{m1} {m0}}
    }
    pulses {
        CLK {{D 1}}
    }
}
