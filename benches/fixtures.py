# Deck pieces shared by the benches

import numpy as np

F_REF = 180e6
N_DIV = 32
F_TARGET = F_REF * N_DIV
REF_EDGE = 100e-12
REF_SOURCE_OHMS = 100


def supplies(here, serializer=True, bias="vbn"):
    """Supplies of the IP (vdd) and of the serializer loads (vdd_ser), and the serializer's bias.

    The serializer loads' tail bias sbn is the IP's vbn (the node named by bias) through an ideal
    buffer. The serializer's own copy of the bias cell sat at the same level (0.5156 V at tt against
    the IP's 0.5156 V) and moved no tuning frequency by more than 0.01 MHz, but its 65 devices took
    about 28 % of the CPU of a loaded-core run. The buffer keeps the loads off the IP's vbn.
    """
    lines = [f"vsupply vdd 0 {here.vdd}", "vground vss 0 0"]
    if serializer:
        lines += [f"vserial vdd_ser 0 {here.vdd}", f"eserial_bias sbn 0 {bias} 0 1"]
    return "\n".join(lines)


def levels(here, **bits):
    """Static control levels, 0 or 1 each, driven as CMOS levels."""
    return "\n".join(f"vctl_{name} {name} 0 {here.vdd * int(bool(value))}"
                     for name, value in bits.items())


def band_bits(band):
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} outside 0 to 15")
    return {f"b{bit}": (band >> bit) & 1 for bit in range(4)}


def clock_generator(prefix="xclock", vctrl="vctrl"):
    """The clock generator with a serializer clock input on each output."""
    lines = [f"{prefix} {vctrl} fb seq ck_ip ck_in ck_qp ck_qn hck_ip hck_in hck_qp hck_qn",
             "+ b0 b1 b2 b3 core_en full_en half_en seq_en vbn vdd vss nelquad_clock",
             "xmain_bias vbn vbp vhold vlo vhi vdd vss bias"]
    lines += serializer_loads()
    return "\n".join(lines)


def serializer_loads():
    return ["xser_i ck_ip ck_in sbn vdd_ser vss serload",
            "xser_q ck_qp ck_qn sbn vdd_ser vss serload",
            "xser_hi hck_ip hck_in sbn vdd_ser vss serload",
            "xser_hq hck_qp hck_qn sbn vdd_ser vss serload"]


def kick(tank_i, tank_q, frequency, lead="i", amplitude=2e-3, stop=0.3e-9, start=None):
    """Quadrature current kick into both tanks, fading to zero over stop seconds.

    lead names the tank that leads by 90 deg. The kick begins at time 0, or at start when given, and
    the core then runs on its own.
    """
    if lead not in ("i", "q"):
        raise ValueError("lead is i or q")
    shift = -np.pi / 2 if lead == "i" else np.pi / 2
    omega = 2 * np.pi * frequency
    if start is None:
        envelope = f"{amplitude}*max(0,1-time/{stop})"
        phase = f"{omega}*time"
    else:
        envelope = f"{amplitude}*(time>{start})*max(0,1-(time-{start})/{stop})"
        phase = f"{omega}*(time-{start})"
    return "\n".join([
        f"bkick_i {tank_i[0]} {tank_i[1]} i={envelope}*cos({phase})",
        f"bkick_q {tank_q[0]} {tank_q[1]} i={envelope}*cos({phase}+({shift}))",
    ])


def reference_edges(first, cycles, step=0.0, step_from=1):
    """Rising edge times of the reference, with a delay step from edge step_from on."""
    edges = first + np.arange(cycles) / F_REF
    edges[step_from:] += step
    return edges


def reference(here, edges, node="ref", stop=None):
    """Reference clock from rising edges, through the pad's source resistance, with real edges."""
    half = 0.5 / F_REF
    points = [(0.0, 0.0)]
    for edge in edges:
        for time, value in ((edge - REF_EDGE / 2, 0.0), (edge + REF_EDGE / 2, here.vdd),
                            (edge + half - REF_EDGE / 2, here.vdd), (edge + half + REF_EDGE / 2, 0.0)):
            if time > points[-1][0]:
                points.append((time, value))
    if stop is not None and stop > points[-1][0]:
        points.append((stop, points[-1][1]))
    text = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
    return f"vref_source ref_pad 0 pwl({text})\nrref_source ref_pad {node} {REF_SOURCE_OHMS}"


def detector_inputs():
    """The reference's buffer, the detector and the TSPC stages on its inputs, as the top has them.

    The reference enters at ref and fb comes from the fb buffer, so both detector inputs carry the
    same buffer and the same load.
    """
    return ["xrefbuf ref ref_buf vdd vss clkbuf",
            "xpfd ref_buf fb up upb dn dnb vdd vss pfd",
            "xt4 fb fb2 fb2_b vdd vss tspcdiv2",
            "xt5 ref_buf clk90 clk90_b vdd vss tspcdiv2",
            "cw_ref ref_buf vss 10f"]


def feedback_buffer():
    """The fb buffer and its wire, as the clock generator has them, driven from fb_div."""
    return ["xfbbuf fb_div fb vdd vss clkbuf", "cw_fb fb vss 10f"]


def divider_output(state):
    """T3's output stage, q and qb, driven from a divider state node (low while fb_div is high).

    It stands for the divider's last stage where a bench replaces the dividers, so that the fb
    buffer sees the product's drive and T3 keeps its qb load.
    """
    return [f"xdiv_qp fb_div {state} vdd vdd sg13_lv_pmos w=1u l=0.13u",
            f"xdiv_qn fb_div {state} vss vss sg13_lv_nmos w=0.5u l=0.13u",
            "xdiv_qbp fb_div_b fb_div vdd vdd sg13_lv_pmos w=1u l=0.13u",
            "xdiv_qbn fb_div_b fb_div vss vss sg13_lv_nmos w=0.5u l=0.13u"]


def pump_path():
    """Bias, detector with its input buffers and loads, pump and filter as the IP connects them.

    The reference enters at ref and the divider at fb_div.
    """
    return "\n".join([
        "xmain_bias vbn vbp vhold vlo vhi vdd vss bias",
        *feedback_buffer(),
        *detector_inputs(),
        "xcp up upb dn dnb vctrl cp_en hold vhold vbn vbp vdd vss cp",
        "xlf vctrl vss lf",
        "cw_vctrl vctrl vss 20f",
    ])


def window_ends(allowance, low_until, switch):
    """vctrl at the window comparators' low tap plus allowance, then ramped to the high tap less it.

    The taps are the bias cell's vlo and vhi in the same run, so they sit at the corner's supply and
    ladder. The ramp starts at low_until and takes switch seconds.
    """
    if not (allowance >= 0 and low_until > 0 and switch > 0):
        raise ValueError("window ends: allowance at least 0, low_until and switch above 0")
    low = f"(v(vlo)+{allowance})"
    high = f"(v(vhi)-{allowance})"
    return f"bvctrl vctrl 0 v={low}+({high}-{low})*min(1,max(0,(time-{low_until})/{switch}))"


def loaded_core(here, band, vctrl, seq_en):
    """The core and its four tank buffers with every stage the buffers drive, but nothing further.

    D2 and the stages after it load D1 rather than the tanks, so they are left out to keep the runs
    short. vctrl is a fixed level, a pwl text, or a whole source line for node vctrl (as from
    window_ends). D1 is tipped so it cannot stay balanced.
    """
    controls = dict(band_bits(band), core_en=1, full_en=1, half_en=0, seq_en=int(seq_en))
    source = vctrl if str(vctrl).startswith("bvctrl ") else f"vfix vctrl 0 {vctrl}"
    return "\n".join([
        supplies(here),
        levels(here, **controls),
        source,
        "xmain_bias vbn vbp vhold vlo vhi vdd vss bias",
        "xtank vctrl ti_p ti_n tq_p tq_n ii_p ii_n iq_p iq_n ck_ip ck_in ck_qp ck_qn",
        "+ b0 b1 b2 b3 core_en full_en vbn vdd vss nelquad_core",
        "xser_i ck_ip ck_in sbn vdd_ser vss serload",
        "xser_q ck_qp ck_qn sbn vdd_ser vss serload",
        "xd1 ii_p ii_n d1_ip d1_in d1_qp d1_qn core_en vbn vdd vss cmldiv2",
        "xd3 iq_p iq_n d3_ip d3_in d3_qp d3_qn half_en vbn vdd vss cmldiv2 scale=3",
        "xseq ii_p ii_n iq_p iq_n seq_en seq vbn vdd vss seqflop",
        "cw_d1_ip d1_ip vss 8f",
        "cw_d1_in d1_in vss 8f",
        f".ic v(d1_ip)={here.vdd} v(d1_in)={here.vdd - 0.05:.3f}",
    ])
