"""ngspice runs of the pukres core for command benches."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Mapping, Sequence, Tuple

import numpy as np

from pukres.measure import read_ac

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
