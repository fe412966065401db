import subprocess
from pathlib import Path

from eisrot.calibration import EDGE, LOGIC_DELAY

ROOT = Path(__file__).resolve().parent.parent

# PORTS OF eisrot_cosim, BIT 0 FIRST
INPUTS = (["ref", "rst_n", "fb"] + [f"q{k}" for k in range(5)] + ["cw", "win"]
          + [f"reg_addr{k}" for k in range(4)] + [f"reg_wdata{k}" for k in range(8)]
          + ["reg_we", "taps_ok"])
OUTPUTS = (["ring_hold", "kick", "long", "det_en"] + [f"b{k}" for k in range(4)]
           + [f"t{k}" for k in range(5)] + ["f0", "f1", "pfd_en", "div_run", "div_clr", "lock", "lol",
                                             "cal_fail", "sense_fail"] + [f"reg_rdata{k}" for k in range(8)])


def build(folder, module, comment, preload):
    """The RTL under a wrapper whose initial block holds the preload lines, compiled by vlnggen."""
    build = Path(folder) / "logic"
    build.mkdir(exist_ok=True)
    body = "".join(f"    {line}\n" for line in preload)
    wrapper = f"""// {comment}
`timescale 1ps / 1ps
module {module} (
    input  logic [{len(INPUTS) - 1}:0] in,
    output logic [{len(OUTPUTS) - 1}:0] out
);
  eisrot_cosim cosim (.in(in), .out(out));

  initial begin
{body}  end
endmodule
"""
    (build / f"{module}.sv").write_text(wrapper)
    sources = [str(build / f"{module}.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    for stale in (build / ".so", build / "inputs.h"):
        if stale.exists():
            stale.unlink()
    command = ["ngspice", "vlnggen", "--", "--top-module", module, "-Wno-fatal"] + sources
    with open(build / "vlnggen.log", "w") as log:
        result = subprocess.run(command, cwd=build, stdout=log, stderr=subprocess.STDOUT)
    library = build / ".so"  # vlnggen names the library after a .v source, and these are .sv
    if result.returncode != 0 or not library.exists():
        raise RuntimeError(f"vlnggen failed (exit {result.returncode}), see {build / 'vlnggen.log'}")
    target = build / f"{module}.so"
    library.replace(target)
    return target


def lines(library, vdd, analog, sources, pulses):
    """d_cosim with bridges; the analog side of every driven line is a 50 ohm source, 100 ps edges.

    analog maps inputs to nodes (the rest are held low), sources maps each driven line to the output
    that drives it, and pulses gives lines a pwl that is ORed with that output.
    """
    inputs = [analog.get(name, "logic_low") for name in INPUTS]
    digital_in = [f"in_{name}" for name in INPUTS]
    digital_out = [f"out_{name}" for name in OUTPUTS]
    deck = ["* LOGIC\n",
            "vlogic_high logic_high 0 {vdd}\nvlogic_low logic_low 0 0\n",
            f".model to_logic adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p\n",
            f".model from_logic dac_bridge out_low=0 out_high={vdd:.4g} t_rise={EDGE:.3g} t_fall={EDGE:.3g}\n",
            f".model logic d_cosim simulation=\"{library}\" delay={LOGIC_DELAY:.3g}\n",
            ".model either d_or rise_delay=1p fall_delay=1p\n",
            f"alogic_in [{' '.join(inputs)}] [{' '.join(digital_in)}] to_logic\n",
            # d_cosim takes each vector's top bit first
            f"alogic [{' '.join(reversed(digital_in))}] [{' '.join(reversed(digital_out))}] logic\n"]
    sources = {name: f"out_{output}" for name, output in sources.items()}
    for name, wave in sorted(pulses.items()):
        deck.append(f"vstart_{name} start_{name} 0 {wave}\n")
        deck.append(f"astart_{name} [start_{name}] [start_{name}_d] to_logic\n")
        deck.append(f"a{name}_or [{sources[name]} start_{name}_d] {name}_d either\n")
        sources[name] = f"{name}_d"
    for name, node in sorted(sources.items()):
        deck.append(f"a{name}_out [{node}] [{name}_source] from_logic\nr{name} {name}_source {name} 50\n")
    return deck
