proc draw_cell {} {
    return [snerra::mirror pfet_01v8_lvt 12 10 {1 1 4} 1 -fingers 2 -rows 2 \
        -gate G -sources {S1 S2 S4} -drains {D1 D2 D4} -body VDD]
}
