import sys

# set, type, reference current, output ratios
SETS = [
    ("bias_sink", "nmos", "0.75u", [2, 1]),
    ("bias_core", "nmos", "1u", [4]),
    ("bias_cascode", "nmos", "0.5u", [16]),
    ("bias_source", "pmos", "1u", [1, 3, 3, 1]),
    ("bias_replica", "nmos", "1u", [1]),
    ("bias_start", "nmos", "1u", [4]),
    ("bias_kick", "pmos", "1u", [1]),
    ("bias_drop", "pmos", "0.1u", [2]),
]


def deck():
    lines = [
        "output currents of the bias block's mirror sets, drains held at the in node",
        "* written by bench/mirror_bias.py; an e source holds each output at its in",
        "* node's voltage and a 0 V source reads the output current, as in",
        "* bench/mirror_centroid.sp. Each output's error prints under the set's name",
        "* for the ratio rows, and again under its own name for the sigma rows, since",
        "* a sigma over samples needs one value a run.",
        "",
        "vdd vdd 0 {vdd}",
    ]
    control = [".control", "op"]
    for name, kind, reference, ratios in SETS:
        outputs = " ".join(f"out{k}_{name}" for k in range(1, len(ratios) + 1))
        rail = "0 0" if kind == "nmos" else "vdd vdd"
        lines += ["", f"* {name}, {reference} reference",
                  f"x{name} in_{name} {outputs} {rail} mirror_{name}"]
        if kind == "nmos":
            lines.append(f"iref_{name} 0 in_{name} {reference}")
        else:
            lines.append(f"iref_{name} in_{name} 0 {reference}")
        for k, ratio in enumerate(ratios, 1):
            lines.append(f"e{k}_{name} hold{k}_{name} 0 in_{name} 0 1")
            if kind == "nmos":
                lines.append(f"v{k}_{name} hold{k}_{name} out{k}_{name} 0")
            else:
                lines.append(f"v{k}_{name} out{k}_{name} hold{k}_{name} 0")
            control += [f"let err_pct_{name} = 100 * (i(v{k}_{name}) / ({ratio} * {reference}) - 1)",
                        f"print err_pct_{name}",
                        f"let err_pct_{name}_out{k} = err_pct_{name}",
                        f"print err_pct_{name}_out{k}"]
    return "\n".join(lines + [""] + control + [".endc", ".end", ""])


if __name__ == "__main__":
    if len(sys.argv) != 1:
        sys.exit("usage: python3 bench/mirror_bias.py > bench/mirror_bias.sp")
    sys.stdout.write(deck())
