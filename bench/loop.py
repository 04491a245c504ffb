"""loop: troughtrack's closed loop on transistors, at the corner signoff gives.

architecture.md, "Closed-loop run" and "Loop (R3)":
  1. the DCO alone, codes stepped by PWL in single long transients: the band
     and fine code giving 2 % below the 640 MHz target (627.2 MHz) in the
     whole deck (aimed 0.35 % lower here, closedloop.DECK_BIAS), and the
     fine LSB there over +-64 codes, so the corner's gain K = 8 LSB / f_ref
     (eighths a code) and Ki_fast = 0.125 / K (1 MHz gear, D = 2), Kp_fast = 0;
  2. the whole deck ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, spice/troughtrack.spice,
     the logic in d_cosim): REF_IN 40 MHz, supply up from t = 0, the por
     releases, manual mode at that code with the outputs running, then
     fallback mode (gb = 0) for 48 reference cycles;
  3. figures from the ph0 edges between reference edges.

Prints, name = value:
  freq_error_pct    average DCO frequency over the last 16 of the 48 cycles,
                    in % off 16 x 40 MHz = 640 MHz
  power_mw          VDD x average supply current of the analog blocks over
                    those 16 cycles, both outputs into 0.5 pF
  for review: band, fine_manual, ki_fast, kp_fast (as programmed), lsb_mhz,
  settle_cycles (last crossing of +-0.5 % by the one-cycle frequency, from the
  switch; 48 when it never settles), fine_mean_last16, start_error_pct.
A figure that is a miss is printed; a run that cannot make one fails.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "loop"))

import spicerun                      # noqa: E402
import closedloop as cl              # noqa: E402



def main():
    c = spicerun.corner()
    folder = c["dir"]
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\n")
    top = spicerun.ROOT / "spice" / "troughtrack.spice"
    head = [f".include {spicerun.env('HEADER')}", f".include {spicerun.env('NETLIST')}"]

    def run(name, deck):
        return spicerun.run(name, deck, minutes=52)   # the entry allows 58

    dco = cl.dco_measure(run, "\n".join(head), c["vdd"], cl.TMAX_DCO)
    gain = cl.gains(dco["lsb_hz"])
    cl.compile_logic(folder, dco["band"], dco["fine"], gain["ki_code"], gain["kp_code"])
    cl.closed_loop(run, "\n".join(head + [f".include {top}"]), c["vdd"], cl.TMAX_LOOP,
                   name=f"loop_{c['name']}")
    fig = cl.analyse(folder, c["vdd"])
    cl.print_figures(dco, gain, fig)


if __name__ == "__main__":
    main()
