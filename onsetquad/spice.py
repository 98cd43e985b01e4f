"""Running ngspice decks from a command bench, on the header and netlist that signoff gives."""

import os
import pathlib
import re
import subprocess

from onsetquad.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
STEPS_LIMIT = 4000000
STDCELL_SPICE = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                 / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


class Environment:
    """The corner's header and cells, and a run folder, as signoff hands them to a command."""

    def __init__(self):
        try:
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise MeasurementError(f"{error.args[0]} is not set; run this through signoff") from error
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
        self.dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.2"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasurementError(f"{path} is missing")
        kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / name}" for name in OSDI]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck(self, bench, name, params=None, record=None, includes=(), temperature=None, settings=None,
             models=None, kit=True, options=None):
        """A runnable copy of benches/BENCH.sp on this corner, with some .param lines replaced, its
        record BENCH.txt renamed to NAME.txt, and more netlists included after the cells. The corner's
        temperature can be overridden, `set NAME = ...` lines and the parameters of `.model NAME TYPE`
        lines set, `.option NAME=...` lines of their own replaced, and a deck of models alone left
        without the kit's header and the cells."""
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        title, _, body = text.partition("\n")
        body = body.replace("$ROOT", str(ROOT))
        if record:
            body = body.replace(f"{bench}.txt", f"{name}.txt")
        for key, value in (params or {}).items():
            body, count = re.subn(rf"(?m)^\.param {key}=\S+", f".param {key}={value}", body)
            if count != 1:
                raise MeasurementError(f"{bench}: no single .param {key} to set")
        for key, value in (settings or {}).items():
            body, count = re.subn(rf"(?m)^set {key} = .*$", f"set {key} = {value}", body)
            if count != 1:
                raise MeasurementError(f"{bench}: no single set {key} to replace")
        for key, value in (options or {}).items():
            body, count = re.subn(rf"(?m)^\.option {key}=\S+$", f".option {key}={value}", body)
            if count != 1:
                raise MeasurementError(f"{bench}: no single .option {key} to set")
        for model, values in (models or {}).items():
            listed = " ".join(f"{key}={value:.10g}" for key, value in values.items())
            body, count = re.subn(rf"(?m)^\.model {model} (\S+)$", rf".model {model} \1 {listed}", body)
            if count != 1:
                raise MeasurementError(f"{bench}: no single .model {model} to set")
        path = self.folder / f"{name}.sp"
        extra = "".join(f".include {include}\n" for include in includes)
        corner = f".include {self.header}\n.include {self.netlist}\n" if kit else ""
        if temperature is not None:
            corner += f".temp {temperature}\n"
        path.write_text(f"{title}\n{corner}{extra}{body}")
        return path

    def run(self, deck):
        """Runs one deck and returns its printed `name = value` figures; any error is fatal."""
        log = deck.with_suffix(".log")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        text = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"(?mi)^\s*error|timestep too small|simulation interrupted|unable to open|mismatched xspice", text):
            raise MeasurementError(f"{deck.name} failed, see {log}")
        figures = {}
        for name, value in re.findall(r"(?m)^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", text):
            figures[name] = float(value)
        return figures
