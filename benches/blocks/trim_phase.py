# ==============================================================================
# trim_phase.py   emitter network and cell phase across the trim
# ==============================================================================
"""Block bench, run outside CI: python3 benches/blocks/trim_phase.py CORNER.

The core's schematic with ideal quadrature drive, at trim codes -16, 0 and
15, in state 0000 (I cell alone) and 0100 (Q cell alone). For the cell that
carries the current it prints the impedance of its emitter network as the
lower pair sees it, the phase from the drive to the lower pair's bases, from
the bases to the emitter current, and to the output."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
CODES = (-16, 0, 15)

# Sense sources in the lower pair's emitter leads, in a copy of the cell
# written for this bench alone
EMITTERS = {
    "xqlp xp fp ep vss npn13G2 Nx=4": "xqlp xp fp ep_sense vss npn13G2 Nx=4\nvsense_p ep_sense ep 0",
    "xqln xn fn en vss npn13G2 Nx=4": "xqln xn fn en_sense vss npn13G2 Nx=4\nvsense_n en_sense en 0",
}

DECK = """* trim_phase   emitter network and cell phase across the trim
.include models.spice
.include gilbert_vga_sensed.spice
.include {root}/circuits/dac.spice
.include {root}/circuits/core.spice

.options method=gear reltol=1e-4
.nodeset v(ndac)=0.8 v(nfol)=0.85 v(xcore.vcf)=2.2 v(outp)=2.1 v(outn)=2.1
.nodeset v(xcore.tail_i)=0.4 v(xcore.tail_q)=0.4

* ------------------------------------------------------------------------------
* Supplies, bias and quadrature drive
* ------------------------------------------------------------------------------
vdd   vdd  0 {{vdd}}
iref  0    ndac 100u
xref  ndac ndac 0 0 sg13_hv_nmos w=30u l=1u ng=1 as=12p ad=12p ps=60.8u pd=60.8u
ifol  0    nfol 50u
xfol  nfol nfol 0 0 sg13_hv_nmos w=5u l=0.5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u
vip ip 0 dc 2.2 ac 0.5 0
vin in 0 dc 2.2 ac 0.5 180
vqp qp 0 dc 2.2 ac 0.5 90
vqn qn 0 dc 2.2 ac 0.5 270

* ------------------------------------------------------------------------------
* Control levels
* ------------------------------------------------------------------------------
{controls}

xcore vdd 0 ip in qp qn outp outn nfol ndac
+ steer0 steer1 steer2 steerb0 steerb1 steerb2 sip sin sqp sqn
+ trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 core
cop outp 0 50f
con outn 0 50f

.control
set noaskquit
{runs}
.endc
.end
"""

# Base level by a bounded replica loop: the full tail at 0.35 V
REPLICA = """op
let vbase = v(ip) + 0.35 - v(xcore.tail_i)
set base = $&vbase
alter vip dc = $base
alter vin dc = $base
alter vqp dc = $base
alter vqn dc = $base
op
let vbase = v(ip) + 0.35 - v(xcore.tail_i)
set base = $&vbase
alter vip dc = $base
alter vin dc = $base
alter vqp dc = $base
alter vqn dc = $base
echo "base_v $base"
"""

CELL = {0: ("i", "xvi", "ip", "in"), 4: ("q", "xvq", "qp", "qn")}


def levels(state, code, vdd, vddd):
    """DC levels of every control line: steering and signs of the two
    states used here, and the trim word in two's complement."""
    steer = 1 if state == 0 else 0
    word = code & 0b11111
    values = {f"steer{bit}": steer * vddd for bit in range(3)}
    values |= {f"steerb{bit}": (1 - steer) * vddd for bit in range(3)}
    values |= {"sip": vdd - 0.4, "sin": vdd - 0.7, "sqp": vdd - 0.4, "sqn": vdd - 0.7}
    values |= {f"trim{bit}": ((word >> bit) & 1) * vddd for bit in range(5)}
    values |= {f"trimb{bit}": (1 - ((word >> bit) & 1)) * vddd for bit in range(5)}
    return values


def run_block(state, code, vdd, vddd):
    name, instance, plus, minus = CELL[state]
    alters = "\n".join(f"alter v{line} dc = {value:g}" for line, value in levels(state, code, vdd, vddd).items())
    return f"""{alters}
op
ac lin 1 24e9 24e9
let drive = v({plus}) - v({minus})
let base = v(xcore.{instance}.fp) - v(xcore.{instance}.fn)
let emitter = v(xcore.{instance}.ep) - v(xcore.{instance}.en)
let current = i(v.xcore.{instance}.vsense_p) - i(v.xcore.{instance}.vsense_n)
let network = emitter / current
let zre = real(network)
let zim = imag(network)
let pbase = cph(base / drive) * 180 / pi
let pgm = cph(current / base) * 180 / pi
let pout = cph((v(outp) - v(outn)) / drive) * 180 / pi
let gout = db((v(outp) - v(outn)) / drive)
echo "code {code} cell {name} ze_re $&zre ze_im $&zim base_deg $&pbase gm_deg $&pgm out_deg $&pout out_db $&gout"
destroy all
"""


def corner_values(models):
    vdd = float(re.search(r"vdd=(\S+)", models)[1])
    vddd = float(re.search(r"vddd=(\S+)", models)[1])
    return vdd, vddd


def main(corner):
    folder = ROOT / "build" / "blocks" / f"trim_phase_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    models = subprocess.run([str(ROOT / "benches" / "blocks" / "models.sh"), corner], check=True,
                            capture_output=True, text=True).stdout
    (folder / "models.spice").write_text(models)
    vdd, vddd = corner_values(models)

    cell = (ROOT / "circuits" / "gilbert_vga.spice").read_text()
    for line, sensed in EMITTERS.items():
        if cell.count(line) != 1:
            raise SystemExit(f"trim_phase: the lower pair line '{line}' is not in gilbert_vga.spice exactly once")
        cell = cell.replace(line, sensed)
    (folder / "gilbert_vga_sensed.spice").write_text(cell)

    controls = "\n".join(f"v{line:<7} {line:<7} 0 {value:g}" for line, value in levels(0, 0, vdd, vddd).items())
    runs = REPLICA + "".join(run_block(state, code, vdd, vddd) for code in CODES for state in (0, 4))
    (folder / "deck.sp").write_text(DECK.format(root=ROOT, controls=controls, runs=runs))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(ROOT / "benches" / "spiceinit")})
    (folder / "run.log").write_text(result.stdout + result.stderr)
    rows = {}
    for line in result.stdout.splitlines():
        if line.startswith("code "):
            fields = line.split()
            values = dict(zip(fields[::2], fields[1::2]))
            rows[(int(values["code"]), values["cell"])] = {key: float(value) for key, value in values.items()
                                                           if key not in ("code", "cell")}
    if result.returncode != 0 or len(rows) != 2 * len(CODES) or re.search(r"(?im)^\s*error", result.stdout):
        raise SystemExit(f"trim_phase: ngspice did not finish every point; see {folder / 'run.log'}")

    print(f"corner {corner}")
    print("code  cell  ze_ohm          base_deg  gm_deg  out_deg  out_db")
    for (code, name), row in sorted(rows.items()):
        print(f"{code:4d}  {name:4s}  {row['ze_re']:6.2f}{row['ze_im']:+6.2f}j  {row['base_deg']:8.2f}  "
              f"{row['gm_deg']:6.2f}  {row['out_deg']:7.2f}  {row['out_db']:6.2f}")
    quadrature = {code: rows[(code, "q")]["out_deg"] - rows[(code, "i")]["out_deg"] for code in CODES}
    low, middle, high = CODES
    slopes = ((quadrature[middle] - quadrature[low]) / (middle - low),
              (quadrature[high] - quadrature[middle]) / (high - middle))
    for code in CODES:
        print(f"quadrature_{code}_deg = {quadrature[code]:.3f}")
    print(f"trim_phase_slope_deg_per_code = {max(abs(slope) for slope in slopes):.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "typical")
