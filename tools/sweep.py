"""One bench at one corner through `signoff sim`, for the sweeps outside CI (crossed corners, returns, grids)."""

import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lagoon_stagger.toml"


@dataclass
class Run:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)
    line: str = ""
    rows: list = field(default_factory=list)
    error: str = ""
    output: str = ""
    command: list = field(default_factory=list)

    @property
    def missed(self):
        return sorted({row.split(",")[0] for row in self.rows if ", missed" in row})


def merged_config(folder, corners_text, name):
    """The project's configuration with more corners, as one file: signoff lets no included file add
    corners to a locked one."""
    project = tomllib.loads(CONFIG.read_text())
    limits = (ROOT / project["include"]).read_text()
    body = CONFIG.read_text().replace(f'include = "{project["include"]}"\n', "")
    path = Path(folder) / f"{name}.toml"
    path.write_text(f'name = "{name}"\n' + limits + "\n" + corners_text + "\n" + body)
    return path


def simulate(config, bench, corner, out, at=(), schematic=False, cwd=ROOT):
    """Run one bench at one corner. The figures are those of the corner's own line, or with `at` settings
    of the first line that carries them. signoff sim exits 1 for a missed row, which is still a whole run."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out)]
    command += [item for setting in at for item in ("--at", setting)]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    run = Run(bench, corner, output=result.stdout + result.stderr, command=command)
    run.rows = [line[4:] for line in result.stdout.splitlines() if line.startswith("row ")]
    own = f"{bench} {corner}" + (" " if at else ": ")
    lines = [line for line in result.stdout.splitlines() if line.startswith(own)]
    if result.returncode not in (0, 1) or not lines or ": the command" in lines[0] or "=" not in lines[0]:
        run.error = run.output.strip()[-400:] or "no output"
        return run
    run.line = lines[0]
    for item in lines[0].split(":", 1)[1].split(","):
        key, _, value = item.strip().partition("=")
        try:
            run.figures[key] = float(value)
        except ValueError:
            run.error = f"unreadable figure {item.strip()!r}"
    return run
