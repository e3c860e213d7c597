"""Writes benches/sccerrb_1_sine.sp, whose data bits come from a 7-bit LFSR with a fixed seed."""

import os

CYCLES = 64
SEED = 0b1011001


def lfsr_bits(count, seed):
    # x^7 + x^6 + 1, a maximal sequence of 127 bits
    state, bits = seed, []
    for _ in range(count):
        bits.append(state & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def deck(bits):
    lines = [
        "* rasinel_sccerrb_1 capture under a 0 to VDD sinusoidal clock at freq, 64 cycles of pseudo-random D",
        "* made by python3 benches/make_sccerrb_1_sine.py",
        "",
        ".param tp={1/freq}",
        "",
        "xdut D CLK RESET_B Q Q_N VDD VSS rasinel_sccerrb_1",
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "cq Q 0 30f",
        "cqn Q_N 0 30f",
        "vtp TP 0 {tp}",
        "",
        "* CLK crosses VDD/2 rising at (k + 0.25) periods for edge k; edge 0 falls in the reset",
        "vclk CLK 0 sin({vdd/2} {vdd/2} {freq} 0 0 -90)",
        "",
        "* D for edge k moves at the crest after edge k - 1, which leaves a quarter period of hold",
    ]
    points = [f"0 {{{bits[0]}*vdd}}"]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            points.append(f"{{({k}-0.5)*tp-20p}} {{{bits[k - 1]}*vdd}} {{({k}-0.5)*tp+20p}} {{{bits[k]}*vdd}}")
    lines.append("vd D 0 pwl(" + points[0])
    lines += ["+ " + p for p in points[1:]]
    lines[-1] += ")"
    lines += [
        "vrst RESET_B 0 pwl(0 0 {0.5*tp} 0 {0.5*tp+20p} {vdd})",
        "",
        ".options method=gear reltol=1e-4",
        f".tran 5p {{{len(bits) + 1.5}*tp}}",
        "",
        ".control",
        "set noaskquit",
        "run",
        "meas tran vdd_level find v(VDD) at=10p",
        "meas tran tpv find v(TP) at=10p",
        "let vhi = 0.9 * vdd_level",
        "let vlo = 0.1 * vdd_level",
        "",
        "* Q after edge k is sampled at the next rising crossing, before the next capture reaches Q",
        "compose expq values " + " ".join(str(b) for b in bits),
        "let errors = 0",
        "let k = 1",
        f"while k < {len(bits)}",
        "  let ts = (k + 1.25) * tpv",
        "  meas tran qs find v(Q) at=$&ts",
        "  meas tran qns find v(Q_N) at=$&ts",
        "  if expq[k] > 0.5",
        "    if (qs < vhi) | (qns > vlo)",
        "      let errors = errors + 1",
        "    end",
        "  else",
        "    if (qs > vlo) | (qns < vhi)",
        "      let errors = errors + 1",
        "    end",
        "  end",
        "  let k = k + 1",
        "end",
        'echo "errors = $&errors"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


bits = lfsr_bits(CYCLES + 1, SEED)
with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "sccerrb_1_sine.sp"), "w") as out:
    out.write(deck(bits))
