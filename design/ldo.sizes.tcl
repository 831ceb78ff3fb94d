# hand-written first-cut sizes (architecture, "First-cut sizes") until bin/ldo-sizer size writes this file
pass {
    width 3000
    finger_width 20
    length 0.5
}
divider {
    unit_width 1.41
    unit_length 135.4
    units 3
    dummies 2
}
