# --------------------------------------------------------------------------------------------------
# benches/noise.py: device noise by .noise at operating points
# --------------------------------------------------------------------------------------------------
# .noise with the sparse solver: KLU breaks it. The 1/f noise is BSIM-CMG's default flicker
# parameters: the ASAP7 cards carry none.

from pathlib import Path

import numpy as np

import spicerun

FSTART, FSTOP, PER_DECADE = 1e4, 1e8, 10     # the offset grid of the measured dict
FLICKER_NOTE = ("1/f noise from BSIM-CMG's default flicker parameters (NOIA, NOIB, NOIC): the ASAP7 "
                "model cards carry none, so every flicker figure rests on the model's defaults")


def grid():
    n = int(round(np.log10(FSTOP / FSTART) * PER_DECADE)) + 1
    return np.logspace(np.log10(FSTART), np.log10(FSTOP), n)


def _sense(tag, node, volts):
    """Hold `node` at volts through a 0 V sense source; its current copied into s_tag."""
    return [f"vh_{tag} h_{tag} 0 DC {volts:.6f}", f"vs_{tag} h_{tag} {node} 0",
            f"f_{tag} 0 s_{tag} vs_{tag} 1", f"r_{tag} s_{tag} 0 {spicerun.SENSE_OHM:g}"]


def _noise_commands(output, source, stem, f_white=None):
    lines = [f"noise v({output}) {source} dec {PER_DECADE} {FSTART:g} {FSTOP:g}", "SPECTRUM",
             f"wrdata {stem}.txt onoise_spectrum"]
    if f_white:
        lines += [f"noise v({output}) {source} lin 2 {f_white:.6e} {1.01 * f_white:.6e}", "SPECTRUM",
                  f"wrdata {stem}_w.txt onoise_spectrum"]
    return lines


def _control(body):
    # vdum: the input source that .noise asks for, on a net of its own (nothing here refers to it)
    # each noise analysis adds its plots after the last one's; with all plots destroyed after each
    # write, the spectrum of the next is always noise1
    lines = []
    for line in body:
        if line == "SPECTRUM":
            lines.append("setplot noise1")
        else:
            lines.append(line)
            if line.startswith("wrdata"):
                lines.append("destroy all")
    return ["vdum dum 0 DC 0 AC 1", "rdum dum 0 1k", ".options sparse", ".control", "set wr_singlescale",
            "set wr_vecnames", "op", *lines, ".endc", ".end"]


def ring_node(corner, folder, bias, band, f_ring, name="noise_ring"):
    """Current noise into R1P at each bias point: (spectra [points x grid] A^2/Hz, white [points])."""
    vdd = corner.vdd
    lines = [f"* {name}: stage-1 current noise at {len(bias['outp'])} bias points, band {band}, {corner.name}",
             corner.includes(), f"vdd vdd 0 DC {vdd}"]
    lines += [f"vb{bit} b{bit} 0 DC {vdd if band >> bit & 1 else 0}" for bit in range(5)]
    body, files = [], []
    for j in range(len(bias["outp"])):
        lines += [f"xs{j} vdd 0 inp{j} inn{j} outp{j} outn{j} vn{j} vp{j} b0 b1 b2 b3 b4 vco_stage"]
        lines += [f"vi{j}p inp{j} 0 DC {bias['inp'][j]:.6f}", f"vi{j}n inn{j} 0 DC {bias['inn'][j]:.6f}",
                  f"vo{j}n outn{j} 0 DC {bias['outn'][j]:.6f}", f"vbn{j} vn{j} 0 DC {bias['vn'][j]:.6f}",
                  f"vbp{j} vp{j} 0 DC {bias['vp'][j]:.6f}"]
        lines += _sense(f"o{j}", f"outp{j}", bias["outp"][j])
        body += _noise_commands(f"s_o{j}", "vdum", f"{name}_{j}", f_white=f_ring)
        files += [f"{name}_{j}.txt", f"{name}_{j}_w.txt"]
    lines += _control(body)
    spicerun.run_analysis("\n".join(lines) + "\n", folder, name, files=files)
    spectra, white = [], []
    for j in range(len(bias["outp"])):
        freqs, s = spicerun.read_spectrum(Path(folder) / f"{name}_{j}.txt")
        _, w = spicerun.read_spectrum(Path(folder) / f"{name}_{j}_w.txt")
        spectra.append(s / spicerun.SENSE_OHM ** 2)
        white.append(float(w[0]) / spicerun.SENSE_OHM ** 2)
    check_grid(freqs)
    return np.array(spectra), np.array(white)


def check_grid(freqs):
    if len(freqs) != len(grid()) or not np.allclose(freqs, grid(), rtol=1e-6):
        raise spicerun.ngrun.RunError("the .noise frequencies are not the offset grid")


def fm_lines(corner, vctrl, tap, nbv_fixed=None, tag="a"):
    """bias (unless nbv_fixed) and vco_v2i at VCTRL, VN/VP loaded by four stages' starve gates."""
    vdd = corner.vdd
    lines = [f"vvctrl{tag} vctrl{tag} 0 DC {vctrl:.6f} AC 1"]
    if nbv_fixed is None:
        lines += [f"ven{tag} en{tag} 0 DC {vdd}", f"vpre{tag} pre{tag} 0 DC 0"]
        lines += [f"vsel{bit}{tag} sel{bit}{tag} 0 DC {vdd if tap >> bit & 1 else 0}" for bit in range(3)]
        lines += [f"xbias{tag} vdd 0 en{tag} pre{tag} sel0{tag} sel1{tag} sel2{tag} nb{tag} nbv{tag} vpre{tag} bias",
                  f"cnb{tag} nb{tag} 0 {{5f*kc}}", f"cvpre{tag} vpre{tag} 0 {{76p*kc}}"]
    else:
        lines += [f"vnbv{tag} nbv{tag} 0 DC {nbv_fixed:.6f}"]
    lines += [f"xv2i{tag} vdd 0 vctrl{tag} nbv{tag} vn{tag} vp{tag} vco_v2i"]
    for k in range(4):
        lines += [f"xl{k}{tag} vdd 0 mid{tag} mid{tag} mid{tag} mid{tag} vn{tag} vp{tag} 0 0 0 0 0 vco_stage"]
    lines += [f"vmid{tag} mid{tag} 0 DC {vdd / 2}"]
    return lines


def fm(corner, folder, vctrl, tap, nbv, name="noise_fm"):
    """VCTRL-referred noise (V^2/Hz on the grid) of bias + vco_v2i, and of vco_v2i alone."""
    lines = [f"* {name}: bias and vco_v2i noise at VN, referred to VCTRL {vctrl:.4f} V, {corner.name}",
             corner.includes(), f"vdd vdd 0 DC {corner.vdd}"]
    lines += fm_lines(corner, vctrl, tap, tag="a") + fm_lines(corner, vctrl, tap, nbv_fixed=nbv, tag="b")
    body = [f"noise v(vna) vvctrla dec {PER_DECADE} {FSTART:g} {FSTOP:g}", "SPECTRUM",
            f"wrdata {name}_a.txt inoise_spectrum",
            f"noise v(vnb) vvctrlb dec {PER_DECADE} {FSTART:g} {FSTOP:g}", "SPECTRUM",
            f"wrdata {name}_b.txt inoise_spectrum"]
    lines += _control(body)
    spicerun.run_analysis("\n".join(lines) + "\n", folder, name, files=[f"{name}_a.txt", f"{name}_b.txt"])
    out = []
    for part in "ab":
        table = spicerun.ngrun.read_table(Path(folder) / f"{name}_{part}.txt", ["inoise_spectrum"])
        check_grid(table["time"])
        out.append(table["inoise_spectrum"] ** 2)
    total, v2i = out
    return total, v2i


# The pump deck's operating point needs 10 Gohm from every node to ground at ff -40 C (as the pump's
# current decks, model-bench-07): it fails by gmin and by source stepping without it. The shunt also
# lies across the sense resistor, so the current is read through the two in parallel.
PUMP_RSHUNT = 1e10


def sense_ohm(rshunt=None):
    """The sense resistor's value as the deck sees it: SENSE_OHM, in parallel with rshunt if given."""
    r = spicerun.SENSE_OHM
    return r if rshunt is None else r * rshunt / (r + rshunt)


def pump(corner, folder, vctrl, trim, name="noise_cp"):
    """Pump output current noise (A^2/Hz on the grid) with UP and DN both on, and both off."""
    vdd = corner.vdd
    lines = [f"* {name}: pump output noise at VCTRL {vctrl:.4f} V, code {trim}, {corner.name}",
             corner.includes(), f".options rshunt={PUMP_RSHUNT:g}", f"vdd vdd 0 DC {vdd}"]
    body = []
    for tag, on in (("on", 1), ("off", 0)):
        lines += [f"ven{tag} en{tag} 0 DC {vdd}", f"vpre{tag} pre{tag} 0 DC 0",
                  f"xbias{tag} vdd 0 en{tag} pre{tag} 0 0 0 nb{tag} nbv{tag} vpre{tag} bias",
                  f"cvpre{tag} vpre{tag} 0 {{76p*kc}}", f"cnbv{tag} nbv{tag} 0 {{5f*kc}}",
                  f"vup{tag} up{tag} 0 DC {vdd * on}", f"vupb{tag} upb{tag} 0 DC {vdd * (1 - on)}",
                  f"vdn{tag} dn{tag} 0 DC {vdd * on}", f"vdnb{tag} dnb{tag} 0 DC {vdd * (1 - on)}"]
        lines += [f"vt{bit}{tag} t{bit}{tag} 0 DC {vdd if trim >> bit & 1 else 0}" for bit in range(5)]
        lines += [f"xcp{tag} vdd 0 up{tag} upb{tag} dn{tag} dnb{tag} nb{tag} "
                  + " ".join(f"t{bit}{tag}" for bit in range(5)) + f" 0 out{tag} cp"]
        lines += _sense(tag, f"out{tag}", vctrl)
        body += [f"noise v(s_{tag}) vdum dec {PER_DECADE} {FSTART:g} {FSTOP:g}", "SPECTRUM",
                 f"wrdata {name}_{tag}.txt onoise_spectrum"]
    lines += _control(body)
    spicerun.run_analysis("\n".join(lines) + "\n", folder, name, files=[f"{name}_on.txt", f"{name}_off.txt"])
    out = []
    for tag in ("on", "off"):
        freqs, s = spicerun.read_spectrum(Path(folder) / f"{name}_{tag}.txt")
        check_grid(freqs)
        out.append(s / sense_ohm(PUMP_RSHUNT) ** 2)
    return out[0], out[1]


def fm_phase(s_vctrl, kvco, freqs):
    """Phase noise (rad^2/Hz, one-sided) of VCTRL-referred noise through the ring's gain Kvco (Hz/V)."""
    return kvco ** 2 * np.asarray(s_vctrl, float) / np.asarray(freqs, float) ** 2


def cycle_average(on, off, duty):
    """A switched source's noise averaged over its cycle: on for `duty` of it."""
    if not 0 <= duty <= 1:
        raise ValueError(f"duty {duty} is not within 0..1")
    return duty * np.asarray(on, float) + (1 - duty) * np.asarray(off, float)
