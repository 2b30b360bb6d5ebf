"""ngspice decks of the model: the whole circuit at code 8 and the blocks of its core."""

import math

from . import extraction

# the two-tone difference (20 MHz), then 0.1 GHz steps: the low-frequency balance, the band, and
# the second harmonics of the band centre
AC = ("ac lin 1 20e6 20e6", "ac lin 36 0.1e9 3.6e9")
NOISE = "1.8e9"
BIAS = ("vbn", "vbp", "vgpp", "vgpn", "vcn", "vcp", "vcm1", "vbm", "vcm", "vtail")
LEVELS = ("x", "y", "yf")
BIAS_NOISE = ("vbn", "vgpp", "vgpn", "vbm", "vcm1")
SWEEP = {"cell": 0.06, "stage": 0.03, "output": 0.15, "follower": 0.06}
GRID = 21
GROUND_NETS = sorted(extraction.GROUNDS - {"0"} - {f"t{pin}" for pin in range(8)})
CELLS = [f"{bank}{cell}" for bank in ("ap", "an") for cell in range(8)]
NOISE_CELL = 3
# vectors a wrdata line, which keeps the deck's lines short
CHUNK = 40


def includes(header_path, netlist_path, root):
    return [f".include {header_path}", f".include {netlist_path}", f".include {root}/benches/fixture.sp"]


def circuit(header_path, netlist_path, root):
    """The whole circuit at code 8 in the bench fixture: levels, gain, balance and bias-line noise."""
    lines = ["* Goosteer model: whole circuit at code 8", *includes(header_path, netlist_path, root),
             f".include {root}/circuits/lnta.sp",
             ".param code=8",
             "vsupply vdd 0 {vdd}",
             "vsource emf 0 dc 0 ac 2",
             "xsource emf port pad 0 source_network",
             "xdut pad outp outn t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 lnta",
             "xloadp outp 0 output_load",
             "xloadn outn 0 output_load",
             "xpins t0 t1 t2 t3 t4 t5 t6 t7 0 code_pins",
             ".control",
             "op"]
    probes = [(net, f"v(xdut.{net})") for net in BIAS] + [(net, f"v(xdut.xcore.{net})") for net in LEVELS]
    probes += [("outp", "v(outp)"), ("outn", "v(outn)"), ("power", "-i(vsupply)*v(vdd)")]
    for name, vector in probes:
        lines.append(f'let level = {vector}\necho "op_{name} = $&level"')
    for part, analysis in enumerate(AC):
        lines += [analysis, f"wrdata circuit_ac{part}_0.txt v(outp) v(outn) v(port) v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.xcore.yf)",
                  "destroy all"]
    for net in BIAS_NOISE:
        lines += [f"noise v(xdut.{net}) vsource lin 1 {NOISE} {NOISE}", "setplot noise1",
                  f'let density = onoise_spectrum\necho "noise_{net} = $&density"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tables(stem, part, vectors):
    """wrdata lines writing VECTORS (name, expression, sign) to STEM{PART}_{index}.txt, CHUNK at a time."""
    return [f"wrdata {stem}{part}_{start // CHUNK}.txt " + " ".join(vector for _, vector, _ in vectors[start:start + CHUNK])
            for start in range(0, len(vectors), CHUNK)]


def feedback_resistor(core):
    """Instance name of Rf, the stage's rppd between x and y."""
    for line in core.blocks["stage"].devices:
        words = line.split()
        if "rppd" in words and set(extraction.nets_of(words)) - extraction.GROUNDS == {"x", "y"}:
            return words[0]
    raise extraction.ExtractionError("the stage has no rppd between x and y")


class Deck:
    """A deck of blocks, each port held by an ideal source at its level in the whole circuit."""

    def __init__(self, title, header_path, netlist_path, root, core, op):
        self.core, self.op = core, op
        self.lines = [f"* Goosteer model: {title}", *includes(header_path, netlist_path, root)]
        self.lines.append(core.blocks["stage"].subcircuit(exposed=("xmatch_gp",)))
        self.lines.append(core.blocks["follower"].subcircuit(exposed=("xfollow_gf",)))
        for name in CELLS:
            self.lines.append(core.blocks[name].subcircuit())
        for net in GROUND_NETS + ["vbp", "vcm", "vtail"]:
            level = op["vdd"] if net == "vdd" else 0.0 if net == "vss" else op[net]
            self.hold(f"bias_{net}", f"b_{net}", level)
        self.lines.append("venable b_on 0 dc {vdd}")
        self.currents, self.voltages = [], []

    def hold(self, name, node, level, ac=0, measure=False):
        self.lines.append(f"v{name} {node} 0 dc {level:.9g}" + (f" ac {ac}" if ac else ""))
        if measure:
            self.currents.append((name, f"v{name}"))

    def place(self, instance, block, nodes, enabled=True, override=None, extra=()):
        ground = {net: f"b_{net}" for net in GROUND_NETS}
        ground.update(override or {})
        pins = " ".join([("b_on" if enabled else "b_vss")] * 8)
        self.lines.append(f"x{instance} {' '.join([*nodes, *extra])} {' '.join(ground[net] for net in GROUND_NETS)} {pins} {block}")

    def ports(self, prefix, levels, drive=None, measure=False):
        """Hold each port at its level, with an AC volt on DRIVE; return the nodes."""
        nodes = []
        for port, level in levels.items():
            node = f"{prefix}_{port}"
            self.hold(node, node, level, 1 if port == drive else 0, measure)
            nodes.append(node)
        return nodes

    def stage_levels(self):
        return {"x": self.op["x"], "y": self.op["y"]}

    def follower_levels(self):
        return {"y": self.op["y"], "yf": self.op["yf"]}

    def cell_levels(self, name):
        positive = name.startswith("ap")
        return {"gn": self.op["vbn"], "gp": self.op["vgpp" if positive else "vgpn"],
                "out": self.op["outp" if positive else "outn"]}

    def loop(self, instance, nodes):
        self.lines.append(f"x{instance} {' '.join(nodes)} b_vgpp b_vgpn b_vbp b_vbn b_vcn b_vcp b_vcm b_vtail b_vdd 0 lnta_cmfb")

    def text(self, control):
        return "\n".join(self.lines + [".control", *control, ".endc", ".end"]) + "\n"


def admittances(header_path, netlist_path, root, core, op):
    """Every block's admittance matrix: each port driven in turn by an AC volt, the others held."""
    deck = Deck("admittance of the core's blocks", header_path, netlist_path, root, core, op)

    for drive in ("x", "y", "vbm", "vcm1"):
        nodes = deck.ports(f"stage_{drive}", deck.stage_levels(), drive, measure=True)
        override = {}
        if drive in ("vbm", "vcm1"):
            deck.hold(f"stage_{drive}_bias", f"stage_{drive}_bias", op[drive], 1)
            override = {drive: f"stage_{drive}_bias"}
        deck.place(f"stage_{drive}", "stage", nodes, override=override, extra=(f"stage_{drive}_gp",))
        deck.voltages.append((f"stage_{drive}_gp", f"v(stage_{drive}_gp)"))

    for drive in ("y", "yf"):
        nodes = deck.ports(f"follower_{drive}", deck.follower_levels(), drive, measure=True)
        deck.place(f"follower_{drive}", "follower", nodes, extra=(f"follower_{drive}_gf",))
        deck.voltages.append((f"follower_{drive}_gf", f"v(follower_{drive}_gf)"))

    for name in CELLS:
        for state in ("on", "off"):
            for drive in ("gn", "gp", "out"):
                nodes = deck.ports(f"{name}_{state}_{drive}", deck.cell_levels(name), drive, measure=True)
                deck.place(f"{name}_{state}_{drive}", name, nodes, enabled=state == "on")

    levels = {"outp": op["outp"], "outn": op["outn"]}
    for drive in levels:
        deck.loop(f"loop_{drive}", deck.ports(f"loop_{drive}", levels, drive, measure=True))

    # passives of the core and the output load, each from a driven node to ground
    for name, (nets, model) in PASSIVES.items():
        node = f"passive_{name}"
        deck.hold(node, node, 0.0, 1, measure=True)
        for count, line in enumerate(extraction.passive(core, nets, model)):
            words = line.split()
            terminals = extraction.nets_of(words)
            placed = [node if net == nets[0] else "0" for net in terminals]
            deck.lines.append(f"x{name}_{count} {' '.join(placed)} {' '.join(words[len(terminals) + 1:])}")
    deck.hold("passive_load", "passive_load", 0.0, 1, measure=True)
    deck.lines.append("xpassive_load passive_load 0 output_load")

    # wrdata reads '-i(v)' as an expression across its neighbours, so the sign is put back when read
    vectors = [(name, f"i({source})", -1) for name, source in deck.currents] + [(*pair, 1) for pair in deck.voltages]
    control = []
    for part, analysis in enumerate(AC):
        control += [analysis, *tables("admittance", part, vectors), "destroy all"]
    return deck.text(control), [(name, sign) for name, _, sign in vectors]


PASSIVES = {
    "cin": (("x", "in"), "cap_cmim"), "rpd": (("in", "vss"), "rppd"), "ceq": (("outp", "vss"), "cap_cmim"),
    "cap_apn": (("x", "xap_gn"), "cap_cmim"), "cap_app": (("x", "xap_gp"), "cap_cmim"),
    "cap_ann": (("yf", "xan_gn"), "cap_cmim"), "cap_anp": (("yf", "xan_gp"), "cap_cmim"),
    "res_apn": (("xap_gn", "vbn"), "rppd"), "res_app": (("xap_gp", "vgpp"), "rppd"),
    "res_ann": (("xan_gn", "vbn"), "rppd"), "res_anp": (("xan_gp", "vgpn"), "rppd"),
}

NOISE_FIGURES = ("stage_y", "stage_rf", "stage_x", "stage_sum", "stage_quad", "follower", "ap_on", "ap_off", "an_on", "an_off",
                 "loop_outp", "loop_outn")


def noise(header_path, netlist_path, root, core, op):
    """Short-circuit noise currents of each block at 1.8 GHz, each read through a 1 ohm transresistance."""
    deck = Deck("noise of the core's blocks", header_path, netlist_path, root, core, op)
    deck.lines += ["vnoise_input noise_input 0 dc 0 ac 1", "rnoise_input noise_input 0 1k noisy=0"]
    outputs = []

    deck.place("noise_stage", "stage", deck.ports("noise_stage", deck.stage_levels()), extra=("noise_stage_gp",))
    deck.lines += ["hnoise_stage_y sense_stage_y 0 vnoise_stage_y 1",
                   "hnoise_stage_x sense_stage_x 0 vnoise_stage_x 1",
                   "hnoise_stage_sum sense_stage_sum 0 poly(2) vnoise_stage_x vnoise_stage_y 0 1 1",
                   # i_x + j i_y: i_y into a capacitor of 1 ohm reactance at the noise frequency
                   "fnoise_stage_quad quad_y 0 vnoise_stage_y 1",
                   f"cnoise_stage_quad quad_y 0 {1 / (2 * math.pi * float(NOISE)):.9g}",
                   "rnoise_stage_quad quad_y 0 1e9 noisy=0",
                   "enoise_stage_quad sense_stage_quad 0 poly(2) sense_stage_x 0 quad_y 0 0 1 1"]
    outputs += [("stage_y", "sense_stage_y"), ("stage_x", "sense_stage_x"), ("stage_sum", "sense_stage_sum"),
                ("stage_quad", "sense_stage_quad")]

    deck.place("noise_follower", "follower", deck.ports("noise_follower", deck.follower_levels()), extra=("noise_follower_gf",))
    deck.lines.append("hnoise_follower sense_follower 0 vnoise_follower_yf 1")
    outputs.append(("follower", "sense_follower"))

    for bank in ("ap", "an"):
        name = f"{bank}{NOISE_CELL}"
        for state in ("on", "off"):
            nodes = deck.ports(f"noise_{name}_{state}", deck.cell_levels(name))
            deck.place(f"noise_{name}_{state}", name, nodes, enabled=state == "on")
            deck.lines.append(f"hnoise_{name}_{state} sense_{bank}_{state} 0 vnoise_{name}_{state}_out 1")
            outputs.append((f"{bank}_{state}", f"sense_{bank}_{state}"))

    deck.loop("noise_loop", deck.ports("noise_loop", {"outp": op["outp"], "outn": op["outn"]}))
    for port in ("outp", "outn"):
        deck.lines.append(f"hnoise_loop_{port} sense_loop_{port} 0 vnoise_loop_{port} 1")
        outputs.append((f"loop_{port}", f"sense_loop_{port}"))

    # keep only the noise copies: the deck's other blocks would slow every operating point
    control = []
    for name, node in outputs:
        summary = " 1" if name == "stage_y" else ""
        control += [f"noise v({node}) vnoise_input lin 1 {NOISE} {NOISE}{summary}", "setplot noise1",
                    f'let density = onoise_spectrum\necho "noise_{name} = $&density"']
        if name == "stage_y":
            control.append(f'let density = {{onoise_n.xnoise_stage.{feedback_resistor(core).lower()}.nr1}}\n'
                           'echo "noise_stage_rf = $&density"')
        control.append("destroy all")
    return deck.text(control)


SWEEPS = ("axis", "axis2", "ap_n", "ap_p", "ap_out", "an_n", "an_p", "an_out", "stage", "stage_gp", "follower")


def sweeps(header_path, netlist_path, root, core, op):
    """DC current out of each nonlinear element's held port (i of its source) over a grid of two
    sweeps, for gm2 and gm3.

    The cells' NMOS gate, PMOS gate and output, and Mp1's gate, each move alone along the first
    axis with the other ports held. The stage (x against y) and the follower (gate against
    source) move along both axes, since their cross terms matter: y swings about six times x
    in antiphase, and the follower's source follows its gate.
    """
    deck = Deck("nonlinearity of the core's blocks", header_path, netlist_path, root, core, op)
    deck.lines += ["vsweep axis 0 dc 0", "vsweep2 axis2 0 dc 0"]

    def swept(name, level, scale, axis="axis"):
        deck.hold(f"{name}_level", f"{name}_base", level)
        deck.lines.append(f"e{name} {name} {name}_base {axis} 0 {scale}")
        return name

    currents = ["v(axis)", "v(axis2)"]
    for bank in ("ap", "an"):
        cell = f"{bank}{NOISE_CELL}"
        levels = deck.cell_levels(cell)
        for control in ("n", "p", "out"):
            prefix = f"sweep_{bank}_{control}"
            nodes = {}
            for port in ("gn", "gp", "out"):
                if port in (f"g{control}", control):
                    nodes[port] = swept(f"{prefix}_{port}", levels[port], SWEEP["cell" if port != "out" else "output"])
                else:
                    deck.hold(f"{prefix}_{port}", f"{prefix}_{port}", levels[port])
                    nodes[port] = f"{prefix}_{port}"
            deck.place(prefix, cell, [nodes["gn"], nodes["gp"], nodes["out"]])
            currents.append(f"i(v{prefix}_out)" if control != "out" else f"i(v{prefix}_out_level)")

    x = swept("sweep_stage_x", op["x"], SWEEP["stage"])
    y = swept("sweep_stage_y", op["y"], SWEEP["output"], "axis2")
    deck.hold("sweep_stage_gp", "sweep_stage_gp", op["vbm"])
    deck.place("sweep_stage", "stage", [x, y], extra=("sweep_stage_gp",))
    currents.append("i(vsweep_stage_y_level)")
    deck.hold("sweep_gate_x", "sweep_gate_x", op["x"])
    deck.hold("sweep_gate_y", "sweep_gate_y", op["y"])
    gate = swept("sweep_gate_gp", op["vbm"], SWEEP["stage"])
    deck.place("sweep_gate", "stage", ["sweep_gate_x", "sweep_gate_y"], extra=(gate,))
    currents.append("i(vsweep_gate_y)")

    deck.hold("sweep_follower_y", "sweep_follower_y", op["y"])
    source = swept("sweep_follower_yf", op["yf"], SWEEP["follower"], "axis2")
    gate = swept("sweep_follower_gf", op["vdd"], SWEEP["follower"])
    deck.place("sweep_follower", "follower", ["sweep_follower_y", source], extra=(gate,))
    currents.append("i(vsweep_follower_yf_level)")

    control = [f"dc vsweep -1 1 {2 / (GRID - 1):.6g} vsweep2 -1 1 {2 / (GRID - 1):.6g}",
               "wrdata sweeps.txt " + " ".join(currents)]
    return deck.text(control)


# ngspice 45 gives one point for "ac lin 2", so the sample runs the 0.1 GHz grid up to 1.8 GHz
MISMATCH_AC = "ac lin 18 0.1e9 1.8e9"
FEED = "1"


def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    lines = []
    for line in header_text.splitlines():
        words = line.split()
        if words[:1] == [".lib"] and any(part in words[1] for part in ("cornerMOSlv", "cornerRES", "cornerCAP")):
            line = f"{line}_mismatch"
        elif words[:1] == [".option"] and any(word.startswith("seed=") for word in words):
            line = " ".join(f"seed={seed}" if word.startswith("seed=") else word for word in words)
        lines.append(line)
    if not any(line.startswith(".option") and f"seed={seed}" in line for line in lines):
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def mismatch(header_path, netlist_path, root, core, op):
    """One mismatch sample of the blocks that set the balance, each at its own operating point.

    Ports are driven through 1 F and bias reaches a block through 1 H, so every DC level is
    the sample's own while the AC drive is exact. The stage is placed twice: on the bias block's
    vbm and vcm1 (its current follows the replica servo's mismatch), and on ideal levels (its
    own devices only). Each cell's gates take vbn from the same bias block.
    """
    deck = Deck("mismatch sample of the balance blocks", header_path, netlist_path, root, core, op)
    deck.lines.append("xbias bias_vbn bias_vbp bias_vcn bias_vcp bias_vcm1 bias_vbm bias_vcm bias_vtail b_vdd 0 lnta_bias")
    vectors = []

    def fed(node, bias):
        deck.lines += [f"lfeed_{node} {bias} {node} {FEED}", f"cfeed_{node} {node} 0 {FEED}"]

    def coupled(node, ac, name):
        deck.lines += [f"v{name} {name}_drive 0 dc 0 ac {ac}", f"c{name} {name}_drive {node} {FEED}"]
        vectors.append((name, f"i(v{name})", -1))

    for source in ("real", "ideal"):
        for drive in ("x", "y"):
            prefix = f"stage_{source}_{drive}"
            for port in ("x", "y"):
                coupled(f"{prefix}_{port}", 1 if port == drive else 0, f"{prefix}_{port}_port")
            override = {}
            if source == "real":
                for bias in ("vbm", "vcm1"):
                    fed(f"{prefix}_{bias}", f"bias_{bias}")
                    override[bias] = f"{prefix}_{bias}"
            if drive == "x":
                deck.hold(f"{prefix}_supply", f"{prefix}_supply", op["vdd"])
                override["vdd"] = f"{prefix}_supply"
            deck.place(prefix, "stage", [f"{prefix}_x", f"{prefix}_y"], override=override, extra=(f"{prefix}_gp",))

    # the follower's y touches only its coupling cap, so y is held and yf left to its own level
    for drive in ("y", "yf"):
        prefix = f"follower_{drive}"
        deck.hold(f"{prefix}_y_port", f"{prefix}_y", op["y"], 1 if drive == "y" else 0)
        vectors.append((f"{prefix}_y_port", f"i(v{prefix}_y_port)", -1))
        coupled(f"{prefix}_yf", 1 if drive == "yf" else 0, f"{prefix}_yf_port")
        deck.place(prefix, "follower", [f"{prefix}_y", f"{prefix}_yf"], extra=(f"{prefix}_gf",))

    for name in CELLS:
        levels = deck.cell_levels(name)
        fed(f"{name}_gn", "bias_vbn")
        deck.lines += [f"vdrive_{name} {name}_drive 0 dc 0 ac 1", f"cdrive_{name}_gn {name}_drive {name}_gn {FEED}"]
        deck.lines.append(f"vgate_{name} {name}_gp 0 dc {levels['gp']:.9g} ac 1")
        deck.hold(f"{name}_out", f"{name}_out", levels["out"])
        vectors.append((name, f"i(v{name}_out)", -1))
        deck.place(name, name, [f"{name}_gn", f"{name}_gp", f"{name}_out"])

    control = ["option keepopinfo", MISMATCH_AC]
    for source in ("real", "ideal"):
        control.append(f'let level = -op1.i(vstage_{source}_x_supply)\necho "stage_current_{source} = $&level"')
    control += tables("mismatch", 0, vectors)
    return deck.text(control), [(name, sign) for name, _, sign in vectors]
