#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import drops  # noqa: E402
from rooms import KINDS, BenchError, least_rooms, measured, rooms_control, rooms_of  # noqa: E402

START, STOP = 160e-9, 180e-9  # the deck's window
BIAS, BLEED = 8, 4
ECHOED = ("tail_op_v", "tail_error_mv", "idd_ma", "quad_ma", "quad_share_pct", "if_cm_v", "tail_v", "if_cm_error_mv", "trim_bias_loaded", "trim_bleed_loaded")

# The serial load of the trim code, shared with the twotone, offset, noise and trim_dac benches.
TRIM = """* TRIM REGISTER, LOADED SERIALLY
* Reset ends at 3 ns, seven SCLK rising edges at 15 to 75 ns shift the frame in MSB
* first, and LOAD rises at 82 ns.
.param trim_frame={8*trim_bias+trim_bleed}
VRSTN rstn_a 0 PWL(0 0 2.9n 0 3n 1.2)
VSCLK sclk_a 0 PULSE(0 1.2 15n 0.1n 0.1n 4.9n 10n 7)
VSDI sdi_a 0 PWL(0 {1.2*(floor(trim_frame/64)-2*floor(trim_frame/128))} 19.9n {1.2*(floor(trim_frame/64)-2*floor(trim_frame/128))}
+ 20n {1.2*(floor(trim_frame/32)-2*floor(trim_frame/64))} 29.9n {1.2*(floor(trim_frame/32)-2*floor(trim_frame/64))}
+ 30n {1.2*(floor(trim_frame/16)-2*floor(trim_frame/32))} 39.9n {1.2*(floor(trim_frame/16)-2*floor(trim_frame/32))}
+ 40n {1.2*(floor(trim_frame/8)-2*floor(trim_frame/16))} 49.9n {1.2*(floor(trim_frame/8)-2*floor(trim_frame/16))}
+ 50n {1.2*(floor(trim_frame/4)-2*floor(trim_frame/8))} 59.9n {1.2*(floor(trim_frame/4)-2*floor(trim_frame/8))}
+ 60n {1.2*(floor(trim_frame/2)-2*floor(trim_frame/4))} 69.9n {1.2*(floor(trim_frame/2)-2*floor(trim_frame/4))}
+ 70n {1.2*(trim_frame-2*floor(trim_frame/2))} 79.9n {1.2*(trim_frame-2*floor(trim_frame/2))} 80n 0)
VLOAD load_a 0 PWL(0 0 82n 0 82.1n 1.2 87n 1.2 87.1n 0)
.model to_digital adc_bridge in_low=0.5 in_high=0.7
atodigital [sclk_a sdi_a load_a rstn_a] [sclk sdi load rstn] to_digital
.model register d_cosim simulation="$ROOT/build/rtl/model/trim_reg.so"
aregister [sclk load rstn sdi] [bias3 bias2 bias1 bias0 bleed2 bleed1 bleed0] register
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
atoanalog [bias3 bias2 bias1 bias0 bleed2 bleed1 bleed0]
+ [TRIM_BIAS3 TRIM_BIAS2 TRIM_BIAS1 TRIM_BIAS0 TRIM_BLEED2 TRIM_BLEED1 TRIM_BLEED0] to_analog"""

DECK = """supply: the mixer's supply current and quad share with the LO running, trim loaded serially
.include {header}
.include {netlist}
.param trim_bias={trim_bias} trim_bleed={trim_bleed}
Xdut VDD 0 VDDL RFP RFN LOP LON IFP IFN IREF TRIM_BIAS3 TRIM_BIAS2 TRIM_BIAS1 TRIM_BIAS0 TRIM_BLEED2 TRIM_BLEED1 TRIM_BLEED0 mixer

* SUPPLIES, REFERENCE AND LOADS
VDD VDD 0 {{vdd}}
VDDL VDDL 0 {{vdd}}
IREF IREF 0 20u
CIFP IFP 0 2p
CIFN IFN 0 2p

* RF SOURCE AT REST, 100 OHM DIFFERENTIAL
RRFP RFP 0 50
RRFN RFN 0 50

* LO, 0 DBM FROM 100 OHM DIFFERENTIAL
VLOP lop 0 SIN(0 0.4472 2.4G)
VLON lon 0 SIN(0 -0.4472 2.4G)
RLOP lop LOP 50
RLON lon LON 50

{trim}

* The window is the last 20 ns (48 LO periods), after 70 ns of settling past LOAD, five
* time constants of the LO gate bias.
.options reltol=1e-4
.control
set num_threads=1

* BIAS WITHOUT LO
* The sources start at zero, so the operating point is the bias at the register's reset code.
op
let tail_op = v(xdut.TP)
let tail_error_mv = 1000 * (v(xdut.TP) - v(xdut.VTREF))
echo "tail_op_v = $&tail_op"
echo "tail_error_mv = $&tail_error_mv"
* Static voltages at the supply terminals of the devices, for the drops from each pin.
{drops}

* LO RUNNING
* A device's VDSAT is a vector over time only when it is saved before the run.
{rooms_save}
tran 5p 180n 0 10p
let idd = -i(VDD) - i(VDDL)
meas tran idd_a avg idd from=160n to=180n
meas tran iddl_a avg i(VDDL) from=160n to=180n
meas tran ifcm avg v(IFP) from=160n to=180n
meas tran ifcm_n avg v(IFN) from=160n to=180n
meas tran tail avg v(xdut.TP) from=160n to=180n
meas tran cm_ref avg v(xdut.VCMREF) from=160n to=180n
* Rooms: VDS less VDSAT of each device of MS, the quad and the injection, found by their nets.
{rooms_meas}
let idd_ma = 1000 * idd_a
let quad_ma = -1000 * iddl_a
let quad_share_pct = -100 * iddl_a / idd_a
let if_cm_v = (ifcm + ifcm_n) / 2
let if_cm_error_mv = 1000 * (if_cm_v - cm_ref)
echo "idd_ma = $&idd_ma"
echo "quad_ma = $&quad_ma"
echo "quad_share_pct = $&quad_share_pct"
echo "if_cm_v = $&if_cm_v"
echo "tail_v = $&tail"
echo "if_cm_error_mv = $&if_cm_error_mv"
let code_bias = 8 * (v(TRIM_BIAS3) gt 0.6) + 4 * (v(TRIM_BIAS2) gt 0.6) + 2 * (v(TRIM_BIAS1) gt 0.6) + (v(TRIM_BIAS0) gt 0.6)
let code_bleed = 4 * (v(TRIM_BLEED2) gt 0.6) + 2 * (v(TRIM_BLEED1) gt 0.6) + (v(TRIM_BLEED0) gt 0.6)
let loaded_bias = code_bias[length(code_bias) - 1]
let loaded_bleed = code_bleed[length(code_bleed) - 1]
echo "trim_bias_loaded = $&loaded_bias"
echo "trim_bleed_loaded = $&loaded_bleed"
.endc
.end
"""
PINS = re.search(r"(?m)^Xdut (.+) mixer$", DECK)[1].split()


def trim_block():
    return TRIM.replace("$ROOT", str(ROOT))


def held_trim(bias, bleed):
    """DC sources that hold the DAC pins at a code, for a run at the register's reset code: the
    register puts that code on the pins from the start and a LOAD of it changes no pin, so the
    run needs no XSPICE device, whose bridges and co-simulation cost about a fifth of a run's
    CPU (the conv bench at tt, 117 against 151 s, gain within 0.001 dB). This bench still loads
    its code serially, and so checks the load."""
    from kusp.trim import held_sources

    lines = ["* TRIM HELD AT THE REGISTER'S RESET CODE", "* The register puts this code on the pins from the start, and a LOAD of it changes no pin."]
    return "\n".join(lines) + "\n" + held_sources(bias, bleed)


def deck(header, netlist, bias, bleed, rooms_save, rooms_meas, supply_nodes):
    return DECK.format(header=header, netlist=netlist, trim_bias=bias, trim_bleed=bleed, trim=trim_block(), rooms_save=rooms_save, rooms_meas=rooms_meas, drops=drops.control(supply_nodes))


def figures(log, devices, supply_nodes):
    """The figures of a run's log in the order printed, the least room of each kind, then the
    supply drops and the MS sources against their replicas' at the bias point."""
    found = {name: measured(log, name) for name in ECHOED}
    least = least_rooms(log, devices)
    found.update({f"{kind}_room_v": least[f"{kind}_room"] for kind, *_ in KINDS})
    found.update(drops.figures(log, supply_nodes))
    return found


def number(name, default):
    """A whole-number setting from the environment; signoff sets some to an empty string."""
    value = os.environ.get(name, "")
    if value == "":
        return default
    try:
        return int(value)
    except ValueError:
        raise BenchError(f"{name} is {value!r}, not a whole number") from None


def run(folder, name, text, timeout=3600):
    """ngspice on one deck in folder, its log beside it as NAME.log; any error fails the run."""
    spiceinit = folder / ".spiceinit"
    if not spiceinit.is_file():
        spiceinit.write_text((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / name.replace(".sp", ".log")).write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error") or "simulation(s) aborted" in line]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {name} in {folder}: {errors[0] if errors else f'exit {done.returncode}'}")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        bias = number("SIGNOFF_TRIM_BIAS", BIAS)
        bleed = number("SIGNOFF_TRIM_BLEED", BLEED)
        netlist = os.environ["SIGNOFF_NETLIST"]
        devices = rooms_of(netlist, PINS)
        supply_nodes = drops.terminals(netlist, PINS)
        log = run(folder, "supply.sp", deck(os.environ["SIGNOFF_HEADER"], netlist, bias, bleed, *rooms_control(devices, START, STOP), supply_nodes))
        found = figures(log, devices, supply_nodes)
        if (found["trim_bias_loaded"], found["trim_bleed_loaded"]) != (bias, bleed):
            raise BenchError(f"the register loaded {found['trim_bias_loaded']:g} and {found['trim_bleed_loaded']:g}, not {bias} and {bleed}")
    except (BenchError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
