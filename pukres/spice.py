"""ngspice runs of the pukres core for command benches."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Dict, List, Mapping, Sequence, Tuple

import numpy as np

from pukres.measure import read_ac, read_tran, sample_before_edges

ROOT = Path(__file__).resolve().parents[1]
AC_FIXTURE = ROOT / "benches" / "core_ac.inc"
TRAN_FIXTURE = ROOT / "benches" / "core_tran.inc"
NODE2 = "v(xdut.n2p)-v(xdut.n2n)"

# The fixture's relative include of cells/pukres_core.spice is found through
# sourcepath, because ngspice runs in the run folder, not in the project root.
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set num_threads=1
set numdgt=12
setcs sourcepath = ( $sourcepath '{root}' )
"""

# Starting point of the operating point, the same as in benches/tuning.sp. Without it every
# analysis falls back to gmin stepping, which makes a batch of AC runs about twice as slow.
# Every node must exist: ngspice drops a missing one and can then fail on the rest of the line.

# A failed operating point falls back to a transient one and says so only in a note.
FAILURE = re.compile(r"error|fatal|aborted|timestep too small|transient op started|no convergence",
                     re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def bench_main(name: str, main: Callable[[], int]) -> None:
    """Run a command bench; any failure exits non-zero with one line on stderr."""
    try:
        sys.exit(main())
    except (OSError, ValueError, SpiceError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


@dataclass(frozen=True)
class Environment:
    header: Path
    netlist: Path
    run_dir: Path
    vdd: float
    corner: str


def environment() -> Environment:
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not set: {' '.join(missing)} (run through signoff)")
    return Environment(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                       os.environ["SIGNOFF_CORNER"])


# code pins

def cap_levels(code: int) -> Dict[str, int]:
    """Thermometer count in the upper bits (cap_t0 on first), binary in the lower six."""
    if not 0 <= code <= 511:
        raise ValueError(f"capacitor code {code} outside 0 to 511")
    units, binary = divmod(code, 64)
    levels = {f"cap_t{bit}": int(bit < units) for bit in range(7)}
    levels.update({f"cap_b{bit}": (binary >> bit) & 1 for bit in range(6)})
    return levels


def q_levels(code: int) -> Dict[str, int]:
    if not 0 <= code <= 31:
        raise ValueError(f"Q code {code} outside 0 to 31")
    return {f"q{bit}": (code >> bit) & 1 for bit in range(5)}


def code_levels(cap_code: int, q_code: int) -> Dict[str, int]:
    return {**cap_levels(cap_code), **q_levels(q_code)}


# decks and runs

def write_deck(path: Path, title: str, env: Environment, fixture: Path,
               params: Mapping[str, float], control: Sequence[str], extra: Sequence[str] = ()) -> Path:
    lines = [f"* {title}",
             f'.include "{env.header}"',
             f'.include "{env.netlist}"',
             f'.include "{fixture}"',
             ""]
    lines += [f".param {name}={value:.12g}" for name, value in params.items()]
    lines += list(extra)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", *control, "quit", ".endc", ".end", ""]
    path.write_text("\n".join(lines))
    return path


def run_ngspice(deck: Path, env: Environment, outputs: Sequence[Path] = ()) -> str:
    (env.run_dir / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    for output in outputs:
        output.unlink(missing_ok=True)

    process = subprocess.run(["ngspice", "-b", deck.name], cwd=env.run_dir,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = process.stdout + process.stderr
    deck.with_suffix(".log").write_text(log)

    if process.returncode != 0:
        raise SpiceError(f"{deck.name}: ngspice exit {process.returncode}, see {deck.with_suffix('.log')}")
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if failures:
        raise SpiceError(f"{deck.name}: {failures[0]}")
    missing = [output.name for output in outputs if not output.is_file()]
    if missing:
        raise SpiceError(f"{deck.name}: no output {' '.join(missing)}")
    return log


# batched AC runs

@dataclass(frozen=True)
class AcJob:
    cap_code: int
    q_code: int
    start: float
    stop: float
    points: int
    scale: str = "lin"


class AcRunner:
    """AC analyses of the open-loop core, many codes to one ngspice process.

    Codes are changed with `alter` on the fixture's code sources, which keeps
    the netlist and its mismatch draw and costs no reload.
    """

    def __init__(self, env: Environment, name: str = "ac", fixture: Path = AC_FIXTURE,
                 nodesets: Sequence[str] = ()):
        self.env = env
        self.name = name
        self.fixture = fixture
        self.nodesets = list(nodesets)
        self.batches = 0
        self.analyses = 0

    def __call__(self, jobs: Sequence[AcJob]) -> List[Tuple[np.ndarray, np.ndarray]]:
        self.batches += 1
        stem = f"{self.name}_{self.batches:02d}"
        outputs = [self.env.run_dir / f"{stem}_{index:03d}.txt" for index in range(len(jobs))]

        control = []
        for job, output in zip(jobs, outputs):
            if job.scale not in ("lin", "dec"):
                raise ValueError(f"sweep scale {job.scale}")
            for pin, level in code_levels(job.cap_code, job.q_code).items():
                control.append(f"alter v{pin} dc = {level * self.env.vdd:.6g}")
            control.append(f"ac {job.scale} {job.points} {job.start:.12g} {job.stop:.12g}")
            control.append(f"wrdata {output.name} {NODE2}")
            control.append("destroy all")

        deck = write_deck(self.env.run_dir / f"{stem}.sp", f"pukres core AC, {len(jobs)} code settings",
                          self.env, self.fixture, {}, control, self.nodesets)
        run_ngspice(deck, self.env, outputs)
        self.analyses += len(jobs)
        return [read_ac(output) for output in outputs]


# closed-loop transient

PERIOD = 125e-9          # clock of core_tran.inc
FIRST_EDGE = 62.5e-9
# Reset is released in the low clock phase, a quarter period before the third
# rising edge, so the comparator is out of reset well before it samples.
RESET_RELEASE = FIRST_EDGE + 2 * PERIOD - PERIOD / 4
FIRST_SAMPLED_EDGE = 2
# Printed every 0.5 ns with internal steps up to 2 ns, which keeps a 640-clock run
# under 10 min. A 0.5 ns limit made it 2.6 times longer for about 0.01 dB of amplitude.
STEP = 0.5e-9
MAX_STEP = 2e-9
# The flip-flop updates on the falling edge, so bit is settled long before this.
SAMPLE_LEAD = 2e-9


@dataclass
class ClosedLoop:
    time: np.ndarray
    supply: np.ndarray
    edges: np.ndarray
    bits: np.ndarray
    node1: np.ndarray
    node2: np.ndarray

    def node_peaks(self, after: float):
        """Peak differential node-1 and node-2 voltages from `after` on (V)."""
        keep = self.time >= after
        if np.count_nonzero(keep) < 2:
            raise ValueError("no node voltages after the settling time")
        return float(np.max(np.abs(self.node1[keep]))), float(np.max(np.abs(self.node2[keep])))


def dither_sources(env: Environment, clocks: int, enabled: bool, seed: int = 1) -> List[str]:
    """dith from a 15-bit LFSR, changing 10 ns after each rising edge; dith_en high when enabled."""
    if not enabled:
        return ["vdith dith 0 0", "vdith_en dith_en 0 0"]
    state, points = seed, ["0 0"]
    for clock in range(clocks):
        bit = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | bit) & 0x7FFF
        start = FIRST_EDGE + clock * PERIOD + 10e-9
        points.append(f"{start:.6e} {points[-1].split()[1]}")
        points.append(f"{start + 0.2e-9:.6e} {bit * env.vdd:.4g}")
    return ["vdith dith 0 pwl(" + " ".join(points) + ")", f"vdith_en dith_en 0 {env.vdd:.4g}"]


def run_closed_loop(env: Environment, name: str, title: str, cap_code: int, q_code: int,
                    params: Mapping[str, float], sources: Sequence[str], sampled: int) -> ClosedLoop:
    """Transient of the whole core from reset release, bit sampled before each rising edge."""
    last_edge = FIRST_SAMPLED_EDGE + sampled - 1
    stop = FIRST_EDGE + last_edge * PERIOD + 1e-9
    output = env.run_dir / f"{name}_tran.txt"
    control = [f"alter v{pin} dc = {level * env.vdd:.6g}" for pin, level in code_levels(cap_code, q_code).items()]
    control += ["save v(bit) v(clk) vdd#branch v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n)",
                f"tran {STEP:.6g} {stop:.9g} 0 {MAX_STEP:.6g}",
                f"wrdata {output.name} v(bit) v(clk) i(vdd) v(xdut.n1p)-v(xdut.n1n) v(xdut.n2p)-v(xdut.n2n)"]
    deck = write_deck(env.run_dir / f"{name}.sp", title, env, TRAN_FIXTURE,
                      {**params, "trst": RESET_RELEASE}, control, extra=[*sources, ".options klu"])
    run_ngspice(deck, env, [output])
    time, values = read_tran(output, 5)
    bit, clock, supply, node1, node2 = values.T

    edges = FIRST_EDGE + PERIOD * np.arange(FIRST_SAMPLED_EDGE, last_edge + 1)
    bits = sample_before_edges(time, bit, clock, edges, env.vdd, SAMPLE_LEAD)
    with open(env.run_dir / f"{name}_bits.txt", "w") as stream:
        for sample_time, value in zip(edges - SAMPLE_LEAD, bits):
            stream.write(f"{sample_time:.9e} {value}\n")
    return ClosedLoop(time, supply, edges, np.asarray(bits), node1, node2)
