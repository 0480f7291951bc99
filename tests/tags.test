# ring tags that the guard ring check reads
test tag-stored {a tag is a property of the edit cell} -body {
    fresh
    snerra::tag_ring core p {0 0 10 5}
    snerra::ring_tags
} -result {core {p 0.0 0.0 10.0 5.0}}

test tag-unique {a second group of the same name gets a suffix} -body {
    fresh
    list [snerra::tag_ring core p {0 0 1 1}] [snerra::tag_ring core n {2 2 3 3}] \
        [lsort [dict keys [snerra::ring_tags]]]
} -result {core core_2 {core core_2}}

test tag-kind {an unknown tap kind} -body {
    rejected {snerra::tag_ring core x {0 0 1 1}}
} -returnCodes error -result {snerra: kind must be p or n, got 'x'}

test tag-group {a group name with a space} -body {
    rejected {snerra::tag_ring {a b} p {0 0 1 1}}
} -returnCodes error -match glob -result {snerra: group must be a letter*}

test tag-pair {a pfet pair tags one n group around its devices} -body {
    fresh
    set layout [snerra::ccpair pfet_01v8 1 0.5 2 ABBA -group input]
    set tags [snerra::ring_tags]
    lassign [dict get $tags input] kind x0 y0 x1 y1
    lassign [dict get $layout bbox] bx0 by0 bx1 by1
    list [dict keys $tags] [dict get $layout group] $kind \
        [expr {$x0 > $bx0 && $y0 > $by0 && $x1 < $bx1 && $y1 < $by1}]
} -result {input input n 1}

test tag-mirror {an nfet mirror tags one p group} -body {
    fresh
    snerra::mirror nfet_01v8 1 0.5 {1 1} 1
    lindex [dict get [snerra::ring_tags] mirror] 0
} -result p

test tag-rejected-group {a bad -group draws nothing} -body {
    rejected {snerra::mirror nfet_01v8 1 0.5 {1 1} 1 -group 9x}
} -returnCodes error -match glob -result {snerra: -group must be a letter*}

cleanupTests
