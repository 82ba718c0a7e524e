two diode-connected fingers, one in weak and one in strong inversion
xweak weak weak 0 0 mismatch_finger
iweak 0 weak 0.1u
xstrong strong strong 0 0 mismatch_finger
istrong 0 strong 100u
.control
op
print v(weak)
.endc
.end
