#!/usr/bin/env python3
# ------------------------------------------------------------------
# check.py  behavioural loop, then transistor blocks one at a time
# ------------------------------------------------------------------
# Not part of the product. Each stage swaps more blocks of the loop for
# their transistor subcircuits around a behavioural oscillator, and
# checks lock with the same extractors as the loop bench.
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from junrail import measure, spice  # noqa: E402

VDD = 0.70
STOP_NS = 250
LEVEL = VDD / 2
STAGES = ["ideal", "detector", "pump", "divider"]

HEADER = f"""* tt
.include {os.environ.get('PDK_ROOT', '/nonexistent')}/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd={VDD} rscale=1.0 cscale=1.0 cwire=0.15f
"""

OSCILLATOR = """* oscillator phase in cycles on a 1 F capacitor
Bosc  0 phase i = 4.0g + 5g*(v(nbias)-0.35)
Cosc  phase 0 1
Bclk  clk 0 v = {vdd/2}*(1 + tanh(20*sin(2*pi*v(phase))))
Cclk  clk 0 1f
"""

IDEAL_DIVIDER = """Bfb   fb 0 v = {vdd/2}*(1 + tanh(40*sin(2*pi*v(phase)/16)))
"""

DIVIDER = """Nbuf1p clk_m clk  vdd vdd pmos_lvt l=20n nfin=2
Nbuf1n clk_m clk  0   0   nmos_lvt l=20n nfin=2
Nbuf2p clk_in clk_m vdd vdd pmos_lvt l=20n nfin=4
Nbuf2n clk_in clk_m 0   0   nmos_lvt l=20n nfin=4
Cclkm  clk_m 0 0.15f
Xdiv2 clk_in half halfb vdd 0 tspc_div2
Xcnt  half div_sel0 div_sel1 fb vdd 0 prog_counter
Chalf  half  0 0.5f
Chalfb halfb 0 0.5f
Cfb    fb    0 0.5f
Cclkin clk_in 0 0.5f
Vds0  div_sel0 0 0
Vds1  div_sel1 0 {vdd}
"""

IDEAL_DETECTOR = """Aadc  [ref fb] [dref dfb] adc
Aup   one dref null reset up_d upb_d dff
Adn   one dfb  null reset dn_d dnb_d dff
Arst  [up_d dn_d] reset and35
Aone  one pullup
Adac  [up_d dn_d] [up dn] dac
.model adc     adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dac     dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model dff     d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model and35   d_and(rise_delay=35p fall_delay=1e-12)
.model pullup  d_pullup(load=0)
"""

DETECTOR = """Rrefin ref_s ref_in 200
Xrefbuf ref_in ref vdd 0 ref_buffer
Xpfd  ref fb up upb dn dnb vdd 0 pfd
"""

IDEAL_PUMP = """Bcp   0 nbias i = 20u*(v(up)-v(dn))/{vdd}
Cup   up  0 0.5f
Cupb  upb 0 0.5f
Cdn   dn  0 0.5f
Cdnb  dnb 0 0.5f
"""

PUMP = """Xbias icp0 icp1 icp2 icp3 vmid nfix pcp ncp vdd 0 bias
Xpump up upb dn dnb park force vmid nbias pcp ncp vdd 0 charge_pump
Vicp0 icp0 0 0
Vicp1 icp1 0 {vdd}
Vicp2 icp2 0 0
Vicp3 icp3 0 {vdd}
Vpark park 0 0
Vforce force 0 0
"""


def deck(stage):
    level = STAGES.index(stage)
    parts = [f"Junrail behavioural loop, stage {stage}", HEADER]
    for name in ["ref_buffer", "pfd", "bias", "charge_pump", "loop_filter", "tspc_div2", "prog_counter"]:
        parts.append(f".include {ROOT / 'circuits' / (name + '.sp')}")
    parts.append("Vdd vdd 0 {vdd}")
    source = "ref_s" if level >= 1 else "ref"
    parts.append(f"Vref {source} 0 pulse(0 {{vdd}} REFDELAY 15p 15p 1.985n 4n)")
    parts.append(OSCILLATOR)
    parts.append(DIVIDER if level >= 3 else IDEAL_DIVIDER)
    parts.append(DETECTOR if level >= 1 else IDEAL_DETECTOR)
    parts.append(PUMP if level >= 2 else IDEAL_PUMP)
    parts.append("Xlf nbias 0 loop_filter")
    parts.append(".ic v(nbias)=0.35 v(xlf.zero)=0.35 v(phase)=-4")
    parts.append(f".tran 1p {STOP_NS}n 0 5p uic")
    parts.append(f".control\nrun\n{spice.WRDATA}wrdata {stage}.txt v(ref) v(fb) v(nbias)\n.endc\n.end\n")
    return "\n".join(parts)


def feedback_edges(folder, stage):
    """Open-loop run of the same deck, for the feedback phase."""
    text = deck(stage).replace("REFDELAY", "1").replace(f"{STOP_NS}n", "12n")
    text = text.replace("Vpark park 0 0", "Vpark park 0 {vdd}").replace("Bcp   0 nbias i", "* Bcp   0 nbias i")
    spice.run_deck(folder, f"{stage}_open", text.replace(f"wrdata {stage}.txt", f"wrdata {stage}_open.txt"),
                   [f"{stage}_open.txt"])
    wave = measure.read_wrdata(folder / f"{stage}_open.txt", t_stop=12e-9)
    return measure.crossings(wave["time"], wave["v(fb)"], LEVEL, "rise")


def run(folder, stage):
    edges = feedback_edges(folder, stage)
    first = edges[edges > 0.3e-9][0]
    text = deck(stage).replace("REFDELAY", f"{(first - 100e-12) * 1e9:.5f}n")
    result = spice.run_deck(folder, stage, text, [f"{stage}.txt"])
    wave = measure.read_wrdata(folder / f"{stage}.txt", t_stop=STOP_NS * 1e-9)
    reference = measure.crossings(wave["time"], wave["v(ref)"], LEVEL, "rise")
    feedback = measure.crossings(wave["time"], wave["v(fb)"], LEVEL, "rise")
    times, errors = measure.phase_errors(reference, feedback)
    lock = measure.lock_decision(reference, feedback)
    trace = " ".join(f"{error * 1e12:.0f}" for error in errors[::6])
    print(f"{stage:9s} locked = {int(lock.locked)}  spe_abs_ps = {lock.spe_abs_ps:6.2f}"
          f"  cpu_s = {result.cpu_seconds:6.1f}  error every 6 cycles (ps): {trace}")
    return lock.locked


def main():
    folder = ROOT / "build" / "behavioural"
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    stages = sys.argv[1:] or STAGES
    results = [run(folder, stage) for stage in stages]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
