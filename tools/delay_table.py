import argparse
import re
import subprocess
import sys
from pathlib import Path

from benches import kit

SPICE = Path(__file__).resolve().parent.parent / "spice"
UNIT_CURRENTS_UA = (3.0, 4.4, 6.0)
VDD = 1.2
TEMPERATURE = 25
RISE_AT_NS = 1.0
FALL_AT_NS = 6.0
STOP_NS = 11.0
EDGE_PS = 30
MAX_STEP_PS = 2

NMOS_UNIT = "sg13_lv_nmos w=0.8u l=1.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u"
PMOS_UNIT = "sg13_lv_pmos w=1.6u l=0.5u as=0.544p ad=0.544p ps=3.88u pd=3.88u"
NMOS_SWITCH = "sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u"
PMOS_SWITCH = "sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u"
NMOS_INVERTER = "sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u"
PMOS_INVERTER = "sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u"
RINGS = {"ring5": ("vss", "vdd"), "ring3": None}


def stage(unit_ua, ring):
    # The stage input comes from an inverter like the restoring one, its output carries the next
    # stage's switches and tap, and its ramp the open transmission gate, as in the rings.
    tag = f"{ring}_{unit_ua:g}".replace(".", "p")
    vbn, vbp = f"vbn_{tag}", f"vbp_{tag}"
    extra_n, extra_p = RINGS[ring] or (vbn, vbp)
    return [
        f"* {ring}, {unit_ua} uA units",
        f"Ibn_{tag} vdd {vbn} {unit_ua}u",
        f"XMdn_{tag} {vbn} {vbn} 0 0 {NMOS_UNIT}",
        f"Ibp_{tag} {vbp} 0 {unit_ua * 2}u",
        f"XMdp_{tag} {vbp} {vbp} vdd vdd {PMOS_UNIT}",
        f"XMin_{tag} in_{tag} inb 0 0 {NMOS_INVERTER}",
        f"XMip_{tag} in_{tag} inb vdd vdd {PMOS_INVERTER}",
        f"Xstage_{tag} vdd 0 {vbn} {vbp} {extra_n.replace('vss', '0')} {extra_p} vdd in_{tag} ramp_{tag} out_{tag} tap_{tag} trng_stage",
        f"Xgate_{tag} vdd 0 0 ramp_{tag} 0 vdd trng_tgate",
        f"Cstrap_{tag} ramp_{tag} 0 1f",
        f"XMln_{tag} 0 out_{tag} 0 0 {NMOS_SWITCH}",
        f"XMlp_{tag} vdd out_{tag} vdd vdd {PMOS_SWITCH}",
        f"XMtn_{tag} next_{tag} out_{tag} 0 0 {NMOS_INVERTER}",
        f"XMtp_{tag} next_{tag} out_{tag} vdd vdd {PMOS_INVERTER}",
    ]


def names():
    return [f"{ring}_{unit:g}".replace(".", "p") for unit in UNIT_CURRENTS_UA for ring in RINGS]


def build_deck():
    half = VDD / 2
    edge = EDGE_PS * 1e-3
    lines = [
        "ramp stage delay table",
        f".lib {kit.models()}/cornerMOSlv.lib mos_tt",
        f".lib {kit.models()}/cornerCAP.lib cap_typ",
        f".include {SPICE / 'trng_stage.spice'}",
        f".include {SPICE / 'trng_tgate.spice'}",
        f".temp {TEMPERATURE}",
        ".option method=gear reltol=1e-4",
        f"Vdd vdd 0 {VDD}",
        f"Vin inb 0 PWL(0 {VDD} {RISE_AT_NS}n {VDD} {RISE_AT_NS + edge}n 0 "
        f"{FALL_AT_NS}n 0 {FALL_AT_NS + edge}n {VDD})",
    ]
    for unit in UNIT_CURRENTS_UA:
        for ring in RINGS:
            lines += stage(unit, ring)

    lines += [".control", "save " + " ".join(f"v(in_{n}) v(ramp_{n}) v(out_{n})" for n in names()),
              f"tran 1p {STOP_NS}n 0 {MAX_STEP_PS}p"]
    for n in names():
        lines += [
            f"meas tran fall_{n} trig v(in_{n}) val={half} rise=1 targ v(out_{n}) val={half} rise=1",
            f"meas tran rise_{n} trig v(in_{n}) val={half} fall=1 targ v(out_{n}) val={half} fall=1",
            f"meas tran rampfall_{n} trig v(in_{n}) val={half} rise=1 targ v(ramp_{n}) val={half} fall=1",
            f"meas tran ramprise_{n} trig v(in_{n}) val={half} fall=1 targ v(ramp_{n}) val={half} rise=1",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(scratch, ngspice):
    deck_file = scratch / "delay.sp"
    log_file = scratch / "delay.log"
    deck_file.write_text(build_deck())
    with log_file.open("w") as log:
        result = subprocess.run([ngspice, "-b", deck_file.name], cwd=scratch, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"delay_table: ngspice failed on {deck_file} (exit {result.returncode}), see {log_file}")
    return log_file.read_text()


def parse(log_text, log_file):
    # a failed measure prints no value, or an error line, so each one is checked
    values = {}
    for match in re.finditer(r"^((?:fall|rise|rampfall|ramprise)_\w+)\s*=\s*(\S+)", log_text, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            pass

    rows = []
    for unit in UNIT_CURRENTS_UA:
        for ring in RINGS:
            n = f"{ring}_{unit:g}".replace(".", "p")
            delays = []
            for kind in ("fall", "rise", "rampfall", "ramprise"):
                value = values.get(f"{kind}_{n}")
                if value is None or not value > 0:
                    sys.exit(f"delay_table: no valid {kind}_{n} in {log_file}")
                delays.append(value * 1e12)
            rows.append((ring, unit, *delays))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--scratch", type=Path, help="ngspice scratch folder (default OUT/delay_scratch)")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    scratch = (args.scratch or args.out / "delay_scratch").resolve()
    scratch.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(scratch)

    rows = parse(run(scratch, args.ngspice), scratch / "delay.log")

    table = args.out / "stage_delay.csv"
    with table.open("w") as handle:
        handle.write("# generated by tools/delay_table.py; do not edit\n")
        handle.write("ring,i_unit_ua,t_fall_ps,t_rise_ps,ramp_fall_ps,ramp_rise_ps\n")
        for ring, unit, fall, rise, ramp_fall, ramp_rise in rows:
            handle.write(f"{ring},{unit:g},{fall:.2f},{rise:.2f},{ramp_fall:.2f},{ramp_rise:.2f}\n")
    print(f"wrote {table}")


if __name__ == "__main__":
    main()
