"""Stand-in for ngspice in the bench tests."""

import os
import pathlib
import re
import sys

import numpy
import scipy.optimize

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from scora import measure, model  # noqa: E402

CORE = model.Core(dtmost=model.Dtmost(is0=5e-10, xti=6.5, eg=0.3, n=1.06),
                  r1=model.Resistor(12e3, 160e-6, 0.4e-6),
                  r2=model.Resistor(48e3, 160e-6, 0.4e-6))
MODE = os.environ.get("FAKE_NGSPICE", "ok")
UNTRIMMED_UA = float(os.environ.get("FAKE_UNTRIMMED_UA", "10"))


def code_of(deck):
    levels = re.findall(r"^vt(\d) \S+ 0 \{vdd\*(\d)\}$", deck, re.MULTILINE)
    return sum(int(level) << int(bit) for bit, level in levels)


def transient(code, stop):
    time = numpy.arange(0, stop + 5e-9, 10e-9)
    current = 0.0 if MODE == "dead" else UNTRIMMED_UA * 1e-6 * measure.ratio(code)
    value = numpy.where(time < 3e-6, 0.0, current)
    return {"time": time, **{f"iout{index}": value for index in range(4)}}


def core_sweep(temp, start, stop, step):
    volts = numpy.arange(start, stop + step / 2, step)
    law = CORE.dtmost
    r1, r2 = CORE.r1(temp), CORE.r2(temp)

    # Solve the DT2 node of branch B at each voltage
    vb1 = numpy.array([scipy.optimize.brentq(lambda node: law.current(node, temp, CORE.units) - (volt - node) / r1,
                                             0.0, volt, xtol=1e-15) for volt in volts])
    return {"v-sweep": volts, "ia": law.current(volts, temp) + volts / r2,
            "ib": (volts - vb1) / r1 + volts / r2, "vb1": vb1}


def main():
    deck = pathlib.Path(sys.argv[-1]).read_text()
    print("Circuit: fake")
    if MODE == "exit":
        print("doAnalyses: TRAN:  Timestep too small")
        return 1
    if MODE == "error":
        print("Error: unknown subckt: xdut")
        return 0

    # Follow the control block line by line
    code, temp, table = code_of(deck), 27.0, None
    for line in deck.splitlines():
        words = line.split()
        if line.startswith("option temp="):
            temp = float(line.split("=")[1])
        elif line.startswith("tran "):
            table = transient(code, 10e-6 if MODE == "short" else float(words[2]))
        elif line.startswith("dc vsweep "):
            table = core_sweep(temp, *map(float, words[2:5]))
        elif line == "op":
            value = 0.0 if MODE == "dead" else float(model.output_current(CORE, temp, code))
            table = {"v-sweep": numpy.array([1.2]), **{f"iout{index}": numpy.array([value]) for index in range(4)}}
        elif line.startswith("dc temp "):
            temps = numpy.arange(float(words[2]), float(words[3]) + 1e-9, float(words[4]))
            curve = model.output_curve(CORE, temps, code)
            table = {"temp-sweep": temps, **{f"iout{index}": curve for index in range(4)}}
        elif line.startswith("wrdata "):
            names = [next(iter(table))] + words[2:]
            rows = numpy.column_stack([table[name] for name in names])
            text = [" ".join(f"{name:<18}" for name in names)]
            text += [" ".join(f"{value: .10e}" for value in row) for row in rows]
            pathlib.Path(words[1]).write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
