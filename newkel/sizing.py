"""Block sizes as they follow from the gm/ID tables (make sizing)."""

import argparse
import math
import sys
from pathlib import Path

from newkel import gmid

BOLTZMANN_OVER_Q = 8.617333e-5

# DAC
UNIT_NA_35C = 17.8
BASE_UNITS = 8
CODE_127_RISE_70C = 1.2        # PTAT and resistor TC, 35 to 70 C
CODE_127_WORST_UA = 3.4        # fastest reference corner

# STACK
STACK_L = 1.0
STACK_WL = [200, 400, 600, 800]
STACK_CHOSEN_WL = 600
SHARE_BUDGET = 0.93

# BUFFER
TAIL_UA = 0.75
PAIR_WL = 12 / 4
SECOND_UA = 3.0
SECOND_WL = 30 / 1.5
MILLER_PF = 1.94

# REFERENCE
BRANCH_NA = 160.0
MULTIPLIER_K = 8
XHIGH_SHEET_OHMS = 2000.0
XHIGH_W_UM = 0.35


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def slope_factor(tables, vsb, temp_c=27.0):
    sweep = gmid.find_sweep(gmid.load_table(tables, "nfet_01v8_lvt"), "nfet_01v8_lvt", STACK_L, temp_c, vsb)
    return 1.0 / (sweep.plateau * thermal_voltage(temp_c))


def stack(tables):
    print("STACK, nfet_01v8_lvt, L = 1 um")
    top_ua = (BASE_UNITS + 127) * UNIT_NA_35C * 1e-3
    print(f"  code 127 at 35 C: {top_ua:.2f} uA; at 70 C {top_ua * CODE_127_RISE_70C:.2f} uA typical, "
          f"{CODE_127_WORST_UA:.2f} uA at the fastest reference corner")
    print(f"  gm/ID share at {CODE_127_WORST_UA} uA and 70 C (budget {SHARE_BUDGET}):")
    print("    W/L    I per square    bottom (VSB 0)    top (VSB 0.6)")
    for ratio in STACK_WL:
        density = CODE_127_WORST_UA * 1e-6 / ratio
        _, bottom, _ = gmid.lookup("nfet_01v8_lvt", STACK_L, 70, density, 0.0, directory=tables)
        _, top, _ = gmid.lookup("nfet_01v8_lvt", STACK_L, 70, density, 0.6, directory=tables)
        mark = "  <- chosen" if ratio == STACK_CHOSEN_WL else ""
        print(f"    {ratio:4d}   {density * 1e9:8.2f} nA      {bottom:.3f}             {top:.3f}{mark}")

    n1, n2, n3 = (slope_factor(tables, vsb) for vsb in (0.0, 0.3, 0.6))
    threshold_gain = 1 + n3 + n3 * n2
    efold_gain = n3 + n3 * n2 + n3 * n2 * n1
    ut35 = thermal_voltage(35.0)
    print(f"  slope factor n at 27 C: {n1:.3f} (VSB 0), {n2:.3f} (0.3 V), {n3:.3f} (0.6 V)")
    print(f"  Vd3 moves {threshold_gain:.2f} times a threshold shift and "
          f"{efold_gain * ut35 * 1e3:.1f} mV per e-fold of current at 35 C")
    for code in (0, 25, 127):
        units = BASE_UNITS + code
        step = efold_gain * ut35 * math.log((units + 1) / units) * 1e3 if code < 127 else \
            efold_gain * ut35 * math.log(units / (units - 1)) * 1e3
        print(f"  LSB step at code {code:3d}: {step:.1f} mV")
    down = efold_gain * ut35 * math.log(BASE_UNITS / (BASE_UNITS + 25)) * 1e3
    up = efold_gain * ut35 * math.log((BASE_UNITS + 127) / (BASE_UNITS + 25)) * 1e3
    print(f"  trim span around code 25: {down:.0f} mV to +{up:.0f} mV")


def dac_unit(tables):
    print("DAC UNIT, pfet_01v8_lvt w=1 l=8")
    density = UNIT_NA_35C * 1e-9 * 8
    for temp in (0, 27, 70):
        gm_id, share, vsg = gmid.lookup("pfet_01v8_lvt", 8, temp, density, directory=tables)
        print(f"  {temp:2d} C at {UNIT_NA_35C} nA: gm/ID {gm_id:.1f} /V ({share:.2f} of weak inversion), "
              f"Vsg {vsg:.3f} V, saturation near {2 / gm_id * 1e3:.0f} mV")


def buffer(tables):
    print("BUFFER")
    density = TAIL_UA / 2 * 1e-6 / PAIR_WL
    gm_id, share, _ = gmid.lookup("nfet_01v8_lvt", 4, 27, density, drain="vds_0.9", directory=tables)
    gm1 = gm_id * TAIL_UA / 2 * 1e-6
    print(f"  input pair nfet_01v8_lvt w=12 l=4 at {TAIL_UA / 2:.3f} uA: gm/ID {gm_id:.1f} /V, "
          f"gm {gm1 * 1e6:.1f} uS, GBW {gm1 / (2 * math.pi * MILLER_PF * 1e-12) / 1e3:.0f} kHz with {MILLER_PF} pF")
    print(f"  slew {TAIL_UA / MILLER_PF:.2f} V/us from the tail into the Miller capacitor")
    for temp in (27, 70):
        current = SECOND_UA * (CODE_127_RISE_70C if temp == 70 else 1.0) * 1e-6
        # l=1.5 lies between table lengths, so the l=2 table gives a lower bound on gm/ID
        gm_id, _, _ = gmid.lookup("pfet_01v8_lvt", 2, temp, current / SECOND_WL, directory=tables)
        print(f"  second stage pfet_01v8_lvt w=30 l=1.5 at {current * 1e6:.1f} uA, {temp} C: "
              f"gm about {gm_id * current * 1e6:.0f} uS (from the l=2 table)")


def reference(tables):
    print("REFERENCE, beta multiplier")
    sweep = gmid.find_sweep(gmid.load_table(tables, "nfet_01v8_lvt"), "nfet_01v8_lvt", 2, 27, 0.0)
    n = 1.0 / (sweep.plateau * thermal_voltage(27))
    drop = n * thermal_voltage(35) * math.log(MULTIPLIER_K)
    resistance = drop / (BRANCH_NA * 1e-9)
    print(f"  K = {MULTIPLIER_K}, n = {n:.2f} (weak inversion, l=2): n U_T ln K = {drop * 1e3:.1f} mV at 35 C")
    print(f"  {BRANCH_NA:.0f} nA a branch needs {resistance / 1e3:.0f} kohm, about "
          f"{resistance / XHIGH_SHEET_OHMS * XHIGH_W_UM:.0f} um of res_xhigh_po at w={XHIGH_W_UM}")
    print("  The cell uses l=54.4 um, because the pair runs near moderate inversion and")
    print("  its real drop is lower than the weak-inversion value.")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, default=Path("build/gmid"))
    args = parser.parse_args(argv)
    try:
        for block in (stack, dac_unit, buffer, reference):
            block(args.tables)
            print()
    except gmid.GmidError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
