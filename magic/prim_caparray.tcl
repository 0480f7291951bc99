proc draw_cell {} {
    return [snerra::caparray 15.66 15.66 {4 4} -names {C1 C2} -bottoms {B1 B2} -dummy VSS]
}
