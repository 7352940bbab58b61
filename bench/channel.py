#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from durbridge import channel  # noqa: E402

LADDER = ROOT / "build/bench/channel.sp"
RECEIVER = ROOT / "bench/parts/receiver.sp"

STEP = 1e-12
PERIOD = 16e-9
TOP_HZ = 50e9
PULSE = {"start": 50e-12, "width": 62.5e-12, "edge": 10e-12, "amplitude": 1.0}  # differential EMF
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|aborted|timestep too small|singular matrix|undefined parameter",
                   re.I | re.M)


class BenchError(Exception):
    pass


# DECKS

def ac_deck(header, folder):
    count = int(round(TOP_HZ * PERIOD)) + 1
    return f"""channel through and even mode
.include "{header}"
.include "{LADDER}"
.include "{RECEIVER}"

* DIFFERENTIAL THROUGH
Vdp sdp 0 dc 0 ac 0.5
Vdn sdn 0 dc 0 ac 0.5 180
Rdp sdp dinp 50
Rdn sdn dinn 50
Xdifferential dinp dinn doutp doutn channel
Rdop doutp 0 50
Rdon doutn 0 50

* COMMON THROUGH
Vcp scp 0 dc 0 ac 1
Vcn scn 0 dc 0 ac 1
Rcp scp cinp 50
Rcn scn cinn 50
Xcommon cinp cinn coutp coutn channel
Rcop coutp 0 50
Rcon coutn 0 50

* EVEN MODE INTO THE RECEIVER
* The 1 Gohm resistors only give the operating point a DC path.
Iep 0 einp dc 0 ac 0.5
Ien 0 einn dc 0 ac 0.5
Rep einp 0 1g
Ren einn 0 1g
Xeven einp einn eoutp eoutn channel
Xreceiver eoutp eoutn rxload

.control
set wr_singlescale
ac lin {count} 0 {TOP_HZ:g}
wrdata {folder}/through.txt v(doutp) v(doutn) v(coutp) v(coutn)
ac dec 100 1meg 3g
let zeven = v(einp)
wrdata {folder}/even.txt zeven
echo channel_ac_end
.endc
.end
"""


def tran_deck(header, folder):
    start, width, edge, half = PULSE["start"], PULSE["width"], PULSE["edge"], PULSE["amplitude"] / 2
    corners = [(0, 0), (start, 0), (start + edge, 1), (start + width, 1), (start + width + edge, 0)]

    def wave(sign):
        return " ".join(f"{time:.6g} {sign * level * half:.6g}" for time, level in corners)

    return f"""channel pulse
.include "{header}"
.include "{LADDER}"

Vp sp 0 pwl({wave(1)})
Vn sn 0 pwl({wave(-1)})
Rp sp inp 50
Rn sn inn 50
Xchannel inp inn outp outn channel
Rop outp 0 50
Ron outn 0 50

.control
set wr_singlescale
tran {STEP:g} {PERIOD:g} 0 {STEP:g}
let vout = v(outp)-v(outn)
wrdata {folder}/pulse.txt vout
echo channel_tran_end
.endc
.end
"""


def simulate(folder, name, text, marker):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=output,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
    if found := ERROR.search(text):
        raise BenchError(f"ngspice reported '{found.group(0).strip()}'; see {log}")
    if marker not in text:
        raise BenchError(f"the log of {name} has no end; see {log}")


# FIGURES

def measure(folder):
    table = channel.read_table(folder / "through.txt", 9)
    frequency = table[:, 0]
    plus, minus, common_plus, common_minus = (table[:, column] + 1j * table[:, column + 1] for column in (1, 3, 5, 7))
    sdd21 = channel.through(plus - minus, 1.0)
    scc21 = channel.through((common_plus + common_minus) / 2, 1.0)
    figures = {"loss_8ghz_db": channel.loss_db(frequency, sdd21, 8e9),
               "even_loss_8ghz_db": channel.loss_db(frequency, scc21, 8e9)}

    # far-end voltage per volt of source EMF is half of S21
    spectrum = channel.trapezoid_spectrum(frequency, **PULSE)
    reference_time, reference = channel.pulse_response(frequency, sdd21 / 2, spectrum, STEP)
    simulated = channel.read_table(folder / "pulse.txt", 2)
    figures["pulse_error_pct"] = channel.pulse_error_pct(simulated[:, 0], simulated[:, 1], reference_time, reference)
    peak, first, last = channel.pulse_timing(simulated[:, 0], simulated[:, 1])
    centre = PULSE["start"] + PULSE["edge"] / 2 + PULSE["width"] / 2
    figures["pulse_peak_mv"] = 1e3 * float(np.max(np.abs(simulated[:, 1])))
    figures["delay_ps"] = 1e12 * (peak - centre)
    figures["pulse_span_ps"] = 1e12 * (last - first)

    even = channel.read_table(folder / "even.txt", 3)
    hertz, impedance = even[:, 0], even[:, 1] + 1j * even[:, 2]
    figures["even_c_10mhz_pf"] = 1e12 * channel.capacitance(hertz, impedance, 10e6)
    figures["even_z_100mhz_ohm"] = float(np.interp(100e6, hertz, np.abs(impedance)))
    peak_hertz, figures["even_peak_ohm"] = channel.resonance(hertz, impedance, 100e6, 1e9)
    figures["even_peak_mhz"] = peak_hertz / 1e6
    figures["even_z_1ghz_ohm"] = float(np.interp(1e9, hertz, np.abs(impedance)))
    return figures


def main():
    header, folder = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_DIR")
    if not header or not folder:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_DIR must be set; run it through signoff sim")
    if not LADDER.is_file():
        raise BenchError(f"{LADDER} is missing; run make channel")
    folder = Path(folder).resolve()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    for name in ("through.txt", "even.txt", "pulse.txt"):
        (folder / name).unlink(missing_ok=True)

    simulate(folder, "ac", ac_deck(header, folder), "channel_ac_end")
    simulate(folder, "tran", tran_deck(header, folder), "channel_tran_end")
    figures = measure(folder)
    if not all(np.isfinite(value) for value in figures.values()):
        raise BenchError(f"a figure is not finite: {figures}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        sys.exit(1)
