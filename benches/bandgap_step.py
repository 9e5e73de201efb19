import sys

from ricflat import measure, spice

STEP_AT_S = 5e-6
STEP_A = 100e-9

# a current step into the amplifier output moves the loop itself; a supply step only carries vg along through C1
body = f"""xbandgap vdd 0 vg vg vslope vh vl sense ibvtoi ibtri ibpwm vdd 0 bandgap
xstartup vdd 0 vg sense 0 up startup
xdvtoi ibvtoi ibvtoi 0 0 sg13_lv_nmos w=4u l=2u ng=2 m=1
xdtri ibtri ibtri 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xdpwm ibpwm ibpwm 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1
cvh vh 0 100f
cvl vl 0 100f
cvslope vslope 0 50f
vsup nsup 0 {{vdd}}
rsup nsup vdd 2
istep vg 0 pwl(0 0 {STEP_AT_S} 0 {STEP_AT_S + 10e-9:.4e} {STEP_A})
.nodeset v(vg)=0.7 v(xbandgap.na)=0.67 v(xbandgap.nb)=0.67 v(sense)=0.75
.tran 1n 15u
.control
run
wrdata step.txt v(vg) v(vh)
.endc
"""
try:
    # first-order integration damps ringing numerically, so this bench never falls back to it
    spice.run("step", body, fallback=False)
    wave = spice.waves("step", ["vg", "vh"])
    ratio = measure.ringing(wave["time"], wave["vg"], STEP_AT_S)
except (spice.SimulationError, measure.MeasurementError) as error:
    sys.exit(f"bandgap_step: {error}")
settled = wave["vg"][-1]
before = next(level for moment, level in zip(wave["time"], wave["vg"]) if moment >= STEP_AT_S)
print(f"step_mv = {1e3 * (settled - before):.4f}")
print(f"ringing_pct = {100 * ratio:.3f}")
spice.print_reruns()
