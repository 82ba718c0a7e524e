# substrate rings

# smallest inner box
elaprim::define guardring ptap_small {
    kind ptap
    inner {0 0 2.5 2.5}
}

# kit minimum width
elaprim::define guardring ptap_min {
    kind ptap
    inner {0 0 10 10}
    width 0.16
}

# wide and widest rings
elaprim::define guardring ptap_wide {
    kind ptap
    inner {0 0 10 10}
    width 2.0
}
elaprim::define guardring ptap_widest {
    kind ptap
    inner {0 0 20 20}
    width 5.0
}

# long shapes, lying and standing
elaprim::define guardring ptap_long {
    kind ptap
    inner {0 0 80 4}
    width 0.6
}
elaprim::define guardring ptap_tall {
    kind ptap
    inner {0 0 3 60}
    width 0.45
}

# large box
elaprim::define guardring ptap_large {
    kind ptap
    inner {0 0 300 200}
    width 1.0
}

# box off the origin, on odd grid points
elaprim::define guardring ptap_offset {
    kind ptap
    inner {-12.505 -7.35 17.5 22.665}
    width 0.815
}

# n-well rings on the same boxes; 0.32 um is their least width

elaprim::define guardring ntap_small {
    kind ntap
    inner {0 0 2.5 2.5}
}
elaprim::define guardring ntap_min {
    kind ntap
    inner {0 0 10 10}
    width 0.32
}
elaprim::define guardring ntap_wide {
    kind ntap
    inner {0 0 10 10}
    width 2.0
}
elaprim::define guardring ntap_widest {
    kind ntap
    inner {0 0 20 20}
    width 5.0
}
elaprim::define guardring ntap_long {
    kind ntap
    inner {0 0 80 4}
    width 1.0
}
elaprim::define guardring ntap_tall {
    kind ntap
    inner {0 0 3 60}
    width 0.45
}
elaprim::define guardring ntap_large {
    kind ntap
    inner {0 0 300 200}
    width 1.0
}
elaprim::define guardring ntap_offset {
    kind ntap
    inner {-12.505 -7.35 17.5 22.665}
    width 0.815
}
