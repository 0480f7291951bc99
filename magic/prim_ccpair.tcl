proc draw_cell {} {
    return [snerra::ccpair pfet_01v8_lvt 25 5 8 ABBA/BAAB -names {G1 G2 D1 D2 S}]
}
