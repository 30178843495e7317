"""Generate the route pulse deck in this folder (channel_pulse.sp)."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
UI_PS = 500
RISE_PS = 30
START_PS = 600
PORT_OHM = 40

DECK = f"""* 6 dB route pulse, AC and transient
* Written by tests/cases/make_channel_cases.py
.include ../../channel/route.sp

* Drive one UI through a matched source
Vs s 0 dc 0 ac 1 pulse(0 1 {START_PS}p {RISE_PS}p {RISE_PS}p {UI_PS - RISE_PS}p)
Rs s a {PORT_OHM}
Xroute a b route6
Rl b 0 {PORT_OHM}

.control
set num_threads=1
set wr_singlescale

* Sweep S21 on a uniform grid from its first step
ac lin 10000 5meg 50g
let s21 = 2*v(b)
let s11 = 2*v(a) - 1
wrdata channel_pulse_s21.txt s21 s11

* Run the pulse
tran 1p 4n
wrdata channel_pulse_tran.txt v(a) v(b)
echo "pulse_done = 1"
.endc
.end
"""

if __name__ == "__main__":
    (HERE / "channel_pulse.sp").write_text(DECK)
    print("wrote channel_pulse.sp", file=sys.stderr)
