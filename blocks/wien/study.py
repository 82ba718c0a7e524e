import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/wien.toml"
STUDY = Path("build/study")
ARRAY = "resarray_wien"
VARIANT = re.compile(r"resarray_study_rsil(\d+)\.spice")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FIGURES = ("freq_mhz_m20", "freq_mhz_27", "freq_mhz_85", "tc_ppm")
# three runs at once, one core each
JOBS = 3


class StudyError(RuntimeError):
    pass


def subcircuit(text, name):
    """Span of the .subckt NAME ... .ends block in TEXT."""
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\s*$", text, re.M | re.S)
    return match.span() if match else None


def variant_netlists(count):
    """The schematic netlists of signoff/wien.toml's cells with the arms of
    study set COUNT in place of resarray_wien's, under its own name."""
    source = STUDY / "spice" / f"resarray_study_rsil{count}.spice"
    array = source.read_text().replace(f"resarray_study_rsil{count}", ARRAY)
    folder = STUDY / f"rsil{count}"
    folder.mkdir(parents=True, exist_ok=True)
    replaced = 0
    for path in sorted(Path("build/spice").glob("*.spice")):
        text = path.read_text()
        span = subcircuit(text, ARRAY)
        if span:
            start, end = span
            text = text[:start] + subcircuit_text(array) + text[end:]
            replaced += 1
        (folder / path.name).write_text(text)
    if not replaced:
        raise StudyError(f"no netlist in build/spice holds .subckt {ARRAY}: run make wien")
    return folder


def subcircuit_text(text):
    span = subcircuit(text, ARRAY)
    if not span:
        raise StudyError(f"the study array has no .subckt {ARRAY} ... .ends {ARRAY}")
    return text[span[0]:span[1]]


def variant_config(count, folder):
    text = (ROOT / CONFIG).read_text()
    old = 'schematic = "build/spice/{cell}.spice"'
    if old not in text:
        raise StudyError(f"{CONFIG} has no line {old}")
    path = STUDY / f"rsil{count}.toml"
    path.write_text(text.replace(old, f'schematic = "{folder}/{{cell}}.spice"'))
    return path


def run_variant(count):
    config = variant_config(count, variant_netlists(count))
    log = STUDY / f"rsil{count}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["signoff", "sim", str(config), "tempco", "--corner", "tt",
                               "--schematic"], stdout=handle, stderr=subprocess.STDOUT)
    post = Path("build/signoff") / f"rsil{count}.sim.tempco/spec/tempco/tt/post.log"
    figures = {}
    if post.exists():
        for line in post.read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match[1]] = float(match[2])
    lacking = [name for name in FIGURES if name not in figures]
    if done.returncode or lacking:
        raise StudyError(f"rsil {count}: signoff sim exited {done.returncode}"
                         + f" and {post} lacks {', '.join(lacking)}" * bool(lacking) + f"; see {log}")
    return figures


def main():
    os.chdir(ROOT)
    counts = sorted(int(VARIANT.fullmatch(path.name)[1])
                    for path in (STUDY / "spice").glob("*.spice") if VARIANT.fullmatch(path.name))
    if not counts:
        print(f"study: no resarray_study_rsil*.spice in {STUDY}/spice: run make study", file=sys.stderr)
        return 1
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        futures = {count: pool.submit(run_variant, count) for count in counts}
    failed = 0
    rows = []
    for count, future in futures.items():
        try:
            rows.append((count, future.result()))
        except (StudyError, OSError) as error:
            print(f"study: {error}", file=sys.stderr)
            failed = 1
    print(f"{'rsil':>5} {'f -20 C':>10} {'f 27 C':>10} {'f 85 C':>10} {'tc_ppm':>8}")
    for count, figures in rows:
        print(f"{count:5d} " + " ".join(f"{figures[name]:10.6f}" for name in FIGURES[:3])
              + f" {figures['tc_ppm']:8.2f}")
    return failed


if __name__ == "__main__":
    sys.exit(main())
