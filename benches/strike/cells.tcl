# Pins held while the cell keeps its value, and pins driven to the complement
# of the stored value so that any wrong selection would write it
hardened zx_sedfr_dice_1 {
    hold {SE 0 EN 0}
    against {D SI}
}
