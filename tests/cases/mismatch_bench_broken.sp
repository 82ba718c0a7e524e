a finger on a supply that the deck never defines
xweak weak weak 0 0 mismatch_finger
rweak weak 0 {undefined_value}
.control
op
.endc
.end
