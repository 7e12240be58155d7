"""Fits of the stage and buffer block benches."""

import argparse
import math
import os
import sys

import numpy as np

from kenrail.measure import MeasureError, column, read_wrdata

__all__ = ["FitError", "FITS", "fit_ea", "fit_stage2", "fit_cbuf", "plot", "main"]


class FitError(MeasureError):
    """A fit that cannot be made; the message is one line, without the ERROR: prefix."""


def _read(folder, name, *vectors):
    path = os.path.join(folder, name)
    try:
        data = read_wrdata(path)
        scale = next(iter(data.values()))
        columns = [column(data, vec, path) for vec in vectors]
    except MeasureError as exc:
        raise FitError(str(exc)) from None
    if len(scale) < 5:
        raise FitError(f"{path}: {len(scale)} rows, too few to fit")
    return path, scale, columns


def _local_slope(x, y, x0, half_width):
    """Slope at x0 of a parabola fitted to the points within half_width of x0."""
    near = np.abs(x - x0) <= half_width
    if np.count_nonzero(near) < 4:
        near = np.zeros(len(x), dtype=bool)
        near[np.argsort(np.abs(x - x0))[:4]] = True
    a, b, _ = np.polyfit(x[near] - x0, y[near], 2)
    return b


def _crossing(x, y, level, path, what):
    """x where y crosses level; exactly one crossing is allowed."""
    d = y - level
    idx = np.nonzero(np.sign(d[:-1]) * np.sign(d[1:]) <= 0)[0]
    idx = [k for k in idx if d[k] != d[k + 1]]
    if not idx:
        raise FitError(f"{path}: {what} never reaches {level:.4g}")
    if len(idx) > 1 and x[idx[-1]] - x[idx[0]] > 2 * abs(x[1] - x[0]):
        raise FitError(f"{path}: {what} crosses {level:.4g} more than once")
    k = idx[0]
    return x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


def _positive(path, **values):
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise FitError(f"{path}: {name} = {value:.4g}, not a positive number")


# ---------------------------------------------------------------------------------------------
# admittances
# ---------------------------------------------------------------------------------------------

def _band(path, f, lo, hi):
    sel = (f >= lo) & (f <= hi)
    if np.count_nonzero(sel) < 5:
        raise FitError(f"{path}: fewer than 5 points between {lo:.3g} and {hi:.3g} Hz")
    return sel


def shunt_capacitance(path, f, y, f_hi):
    """Conductance at the lowest frequency and the capacitance of G + jwC fitted up to f_hi.

    The capacitance is a least-squares fit of Im(Y) weighted by 1/|Y|, so that the band where
    the capacitance carries the node counts as much as the band where the conductance does.
    """
    g = y[0].real
    sel = _band(path, f, f[0], f_hi)
    w = 2 * np.pi * f[sel]
    weight = 1 / np.abs(y[sel]) ** 2
    c = np.sum(weight * w * y[sel].imag) / np.sum(weight * w * w)
    _positive(path, conductance=g, capacitance=c)
    return g, c


def mirror_pole(path, f, y, transfer, f_hi):
    """gmm and cm of the mirror's diode side from its admittance and its transfer to N1.

    gmm is the conductance at the lowest frequency. cm is the capacitance whose single pole
    gmm/cm fits the current transfer from N1M to N1 best up to f_hi: the self-cascode's inner
    node makes the admittance more than one pole, and the loop sees the transfer.
    """
    gmm = y[0].real
    _positive(path, gmm=gmm)
    sel = _band(path, f, f[0], f_hi)
    h = transfer[sel] / y[sel]
    h = h / h[0]
    w = 2 * np.pi * f[sel]

    def cost(cm):
        return np.sum(np.abs(h - 1 / (1 + 1j * w * cm / gmm)) ** 2)

    grid = np.logspace(-14, -11, 301)
    k = int(np.argmin([cost(x) for x in grid]))
    if k in (0, len(grid) - 1):
        raise FitError(f"{path}: the mirror's pole is at the edge of its search range")
    fine = np.logspace(math.log10(grid[k - 1]), math.log10(grid[k + 1]), 201)
    cm = fine[int(np.argmin([cost(x) for x in fine]))]
    return gmm, cm


def damped_admittance(path, f, y, f_hi, rd=None):
    """Fit Y = g + jwc + jwcd/(1 + jw rd cd) up to f_hi; returns g, c, rd, cd.

    g is the conductance at the lowest frequency. For each time constant rd cd on a grid, c and
    cd follow from a linear least-squares fit weighted by 1/|Y|, and the best time constant is
    refined on a finer grid. A given rd is kept, and only cd is searched.
    """
    g = y[0].real
    sel = _band(path, f, f[0], f_hi)
    w = 2 * np.pi * f[sel]
    ys = y[sel] - g
    scale = 1 / np.abs(y[sel])

    def solve(tau, cd=None):
        damper = 1j * w / (1 + 1j * w * tau)
        if cd is None:
            a = np.column_stack([1j * w, damper]) * scale[:, None]
            b = ys * scale
        else:
            a = (1j * w * scale)[:, None]
            b = (ys - cd * damper) * scale
        a_ri = np.vstack([a.real, a.imag])
        b_ri = np.concatenate([b.real, b.imag])
        coef, *_ = np.linalg.lstsq(a_ri, b_ri, rcond=None)
        resid = np.sum((a_ri @ coef - b_ri) ** 2)
        if cd is not None:
            coef = np.array([coef[0], cd])
        return resid, coef

    if rd is None:
        def cost(tau):
            return solve(tau)
        grid = np.logspace(-11, -6, 201)
    else:
        def cost(cd):
            return solve(rd * cd, cd)
        grid = np.logspace(-14, -10, 201)
    costs = [cost(x)[0] for x in grid]
    k = int(np.argmin(costs))
    if k in (0, len(grid) - 1):
        raise FitError(f"{path}: the damper is at the edge of its search range")
    fine = np.logspace(math.log10(grid[k - 1]), math.log10(grid[k + 1]), 201)
    best = fine[int(np.argmin([cost(x)[0] for x in fine]))]
    _, (c, cd) = cost(best)
    if rd is None:
        rd = best / cd
    _positive(path, conductance=g, capacitance=c, damper_capacitance=cd)
    return g, c, rd, cd


# ---------------------------------------------------------------------------------------------
# stage 1 and the mirror (ea.sp)
# ---------------------------------------------------------------------------------------------

def stage1_transfer(path, vfb, i_n1):
    """Tail current and transconductance from the N1 current against FBG.

    The operating point is where the held N1 takes no current. The tail current is the current
    at the sweep's low end (FBG at 0 V, as at the start of a wake), where the curve must be flat
    to 5 % of the transconductance.
    """
    if vfb[0] > 0.05:
        raise FitError(f"{path}: the FBG sweep starts at {vfb[0]:.3f} V, above 0.05 V")
    fb_op = _crossing(vfb, i_n1, 0.0, path, "the N1 current")
    gm1 = -_local_slope(vfb, i_n1, fb_op, 5e-3)
    itail = i_n1[0]
    _positive(path, gm1=gm1, itail=itail)
    if abs(_local_slope(vfb, i_n1, vfb[0], 10 * abs(vfb[1] - vfb[0]))) > 0.05 * gm1:
        raise FitError(f"{path}: no plateau at FBG = {vfb[0]:.3f} V")
    return itail, gm1, fb_op


def fit_ea(folder):
    path, vfb, (i_n1,) = _read(folder, "stage1.dat", "in1")
    itail, gm1, _ = stage1_transfer(path, vfb, i_n1)

    path, f, (y1,) = _read(folder, "n1.dat", "y1")
    g1, c1, _, _ = damped_admittance(path, f, y1, 100e6)

    path, f, (ym, gmir) = _read(folder, "n1m.dat", "ym", "gmir")
    gmm, cm = mirror_pole(path, f, ym, gmir, 30e6)
    return {"itail": itail, "gm1": gm1, "g1": g1, "c1": c1, "gmm": gmm, "cm": cm}


# ---------------------------------------------------------------------------------------------
# stage 2 (stage2.sp)
# ---------------------------------------------------------------------------------------------

def logistic(v, i2max, i2q, gm2, v1q):
    """Pull-down of i2max/(1 + exp(-k (v - v0))) with value i2q and slope gm2 at v1q."""
    share = i2q / i2max
    k = gm2 / (i2max * share * (1 - share))
    v0 = v1q - math.log(share / (1 - share)) / k
    return i2max / (1 + np.exp(-k * (v - v0)))


def stage2_transfer(path, v1, i_ng):
    """Stage 2 from the NG hold current against N1 (NG held at its operating point).

    At N1 = 0 the pull-down is off and the hold takes the whole load current i2q. The bound
    i2max is that of the logistic through (v1q, i2q) with slope gm2 that fits the sweep best.
    """
    if v1[0] > 0.05:
        raise FitError(f"{path}: the N1 sweep starts at {v1[0]:.3f} V, above 0.05 V")
    i2q = i_ng[0]
    pull_down = i2q - i_ng
    _positive(path, i2q=i2q)
    if pull_down.max() < 1.2 * i2q:
        raise FitError(f"{path}: the pull-down never exceeds 1.2 times the load current")
    v1q = _crossing(v1, pull_down, i2q, path, "the pull-down")
    gm2 = _local_slope(v1, pull_down, v1q, 10e-3)
    _positive(path, gm2=gm2)

    def cost(i2max):
        return np.sum((logistic(v1, i2max, i2q, gm2, v1q) - pull_down) ** 2)

    grid = np.linspace(1.05 * i2q, 4 * pull_down.max(), 400)
    k = int(np.argmin([cost(x) for x in grid]))
    fine = np.linspace(grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)], 201)
    i2max = fine[int(np.argmin([cost(x) for x in fine]))]
    return i2q, i2max, gm2, v1q


def fit_stage2(folder):
    path, v1, (i_ng,) = _read(folder, "stage2.dat", "ing")
    i2q, i2max, gm2, v1q = stage2_transfer(path, v1, i_ng)

    path, f, (yg,) = _read(folder, "ng.dat", "yg")
    g2, c2 = shunt_capacitance(path, f, yg, 100e6)
    return {"i2q": i2q, "i2max": i2max, "gm2": gm2, "v1q": v1q, "g2": g2, "c2": c2}


# ---------------------------------------------------------------------------------------------
# buffers, capacitors and damper (cbuf.sp)
# ---------------------------------------------------------------------------------------------

def buffer_transfer(path, vs, i_drain, i_source):
    """Channel current and admittance of a common-gate buffer from a sweep of its source.

    The operating point is where the source hold takes no current. The channel current there is
    the drain current's rise once the buffer is cut off, which must be flat at the top.
    """
    v_op = _crossing(vs, i_source, 0.0, path, "the source current")
    gm = _local_slope(vs, i_source, v_op, 10e-3)
    _positive(path, gm=gm)
    top = i_drain.max()
    if abs(_local_slope(vs, i_drain, vs[-1], 10 * abs(vs[1] - vs[0]))) > 0.02 * gm:
        raise FitError(f"{path}: the buffer is not cut off at the end of the sweep")
    ibuf = top - np.interp(v_op, vs, i_drain)
    _positive(path, ibuf=ibuf)
    return ibuf, gm, v_op


def series_capacitance(path, f, i, lo, hi):
    """Median of Im(I)/w between lo and hi for a current through a capacitor driven by 1 V."""
    sel = _band(path, f, lo, hi)
    c = float(np.median(i[sel].imag / (2 * np.pi * f[sel])))
    _positive(path, capacitance=c)
    return c


def gate_line(path, v, i_line):
    """Current, slope and level of a buffer's gate line from a sweep of its hold.

    The hold's current at 0 V is the line's feed, the level is where the hold takes nothing and
    the slope is the line's conductance there.
    """
    if v[0] > 0.05:
        raise FitError(f"{path}: the line sweep starts at {v[0]:.3f} V, above 0.05 V")
    feed = -i_line[0]
    level = _crossing(v, i_line, 0.0, path, "the line current")
    slope = _local_slope(v, i_line, level, 10e-3)
    _positive(path, feed=feed, slope=slope)
    return feed, slope, level


def line_capacitances(path, f, y_line, y_source, f_hi):
    """Line capacitance to ground and its coupling to the buffer's source, up to f_hi.

    The coupling is the median of Im(Y)/w of the source hold's current from 1 MHz, below which
    the buffer's own transconductance turns it. It can be nil (the inner buffer's source sits
    behind its degeneration resistor), so only the total must be positive.
    """
    _, total = shunt_capacitance(path, f, y_line, f_hi)
    sel = _band(path, f, 1e6, f_hi)
    coupling = max(float(np.median(y_source[sel].imag / (2 * np.pi * f[sel]))), 0.0)
    return max(total - coupling, 0.0), coupling


def fit_cbuf(folder):
    # The drain current left over at the operating point is the sources' excess over the sinks.
    path, vs, (i_drain, i_source) = _read(folder, "inner.dat", "idrain", "isource")
    ibuf_inner, gmi, vsiq = buffer_transfer(path, vs, i_drain, i_source)
    excess_inner = float(np.interp(vsiq, vs, i_drain))

    path, vs, (i_drain, i_source) = _read(folder, "outer.dat", "idrain", "isource")
    ibuf_outer, gmo, vsoq = buffer_transfer(path, vs, i_drain, i_source)
    excess_outer = float(np.interp(vsoq, vs, i_drain))

    path, f, (ici,) = _read(folder, "ci.dat", "ici")
    ci = series_capacitance(path, f, ici, 1e6, 100e6)

    path, f, (ico,) = _read(folder, "co.dat", "ico")
    co = series_capacitance(path, f, ico, 1e6, 100e6)

    path, current, (vnd,) = _read(folder, "rd.dat", "vnd")
    rd = np.polyfit(current, vnd, 1)[0]
    _positive(path, rd=rd)

    path, f, (yd,) = _read(folder, "damper.dat", "yd")
    _, _, _, cd = damped_admittance(path, f, yd, 100e6, rd)
    values = {"ibuf": (ibuf_inner + ibuf_outer) / 2, "gmi": gmi, "gmo": gmo, "vsiq": vsiq,
              "vsoq": vsoq, "iexcess": max((excess_inner + excess_outer) / 2, 0.0),
              "ci": ci, "co": co, "rd": rd, "cd": cd}

    # gate lines
    for line, buffer in (("vbi", "i"), ("vbo", "o")):
        path, v, (i_line,) = _read(folder, f"{line}.dat", "iline")
        feed, slope, level = gate_line(path, v, i_line)
        path, f, (y_line, y_source) = _read(folder, f"{line}_ac.dat", "yline", "ysource")
        ground, coupling = line_capacitances(path, f, y_line, y_source, 10e6)
        values.update({f"vb{buffer}q": level, f"ib{buffer}": feed, f"gb{buffer}": slope,
                       f"cb{buffer}": ground, f"cg{buffer}": coupling})
    return values


FITS = {
    "ea.sp": fit_ea,
    "stage2.sp": fit_stage2,
    "cbuf.sp": fit_cbuf,
}


# ---------------------------------------------------------------------------------------------
# plots
# ---------------------------------------------------------------------------------------------

def _admittance_axes(axes, f, y, model, title):
    axes[0].loglog(f, y.real, "k.", ms=3, label="Re Y, bench")
    axes[0].loglog(f, model.real, "r-", label="Re Y, fit")
    axes[0].set_ylabel("conductance (S)")
    axes[1].semilogx(f, y.imag / (2 * np.pi * f) * 1e12, "k.", ms=3, label="Im Y / w, bench")
    axes[1].semilogx(f, model.imag / (2 * np.pi * f) * 1e12, "r-", label="Im Y / w, fit")
    axes[1].set_ylabel("capacitance (pF)")
    for ax in axes:
        ax.set_xlabel("frequency (Hz)")
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7)
    axes[0].set_title(title, fontsize=9)


def plot(deck, folder, png):
    """Each fit of a deck against the data it was made from, in one PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = FITS[deck](folder)
    fig, grid = plt.subplots(3, 2, figsize=(11, 11))
    if deck == "ea.sp":
        _, vfb, (i_n1,) = _read(folder, "stage1.dat", "in1")
        _, _, fb_op = stage1_transfer("", vfb, i_n1)
        itail, gm1 = values["itail"], values["gm1"]
        model = itail * np.tanh(gm1 * (fb_op - vfb) / itail)
        ax = grid[0, 0]
        ax.plot(vfb, i_n1 * 1e6, "k.", ms=3, label="bench")
        ax.plot(vfb, model * 1e6, "r-", label="itail tanh(gm1 (FB_op - FBG) / itail)")
        ax.set_xlabel("FBG (V)")
        ax.set_ylabel("current into N1 (uA)")
        ax.set_title(f"stage 1: itail {itail * 1e6:.3f} uA, gm1 {gm1 * 1e6:.2f} uS", fontsize=9)
        ax.legend(fontsize=7)
        ax.grid(True, alpha=0.3)
        _, f, (y1,) = _read(folder, "n1.dat", "y1")
        g1, c1, rd, cd = damped_admittance("", f, y1, 100e6)
        w = 2 * np.pi * f
        model = g1 + 1j * w * c1 + 1j * w * cd / (1 + 1j * w * rd * cd)
        _admittance_axes(grid[1], f, y1, model,
                         f"N1: g1 {g1 * 1e6:.3f} uS, c1 {c1 * 1e12:.3f} pF "
                         f"(damper {rd / 1e3:.2f} kohm, {cd * 1e12:.3f} pF), fit to 100 MHz")
        _, f, (ym, gmir) = _read(folder, "n1m.dat", "ym", "gmir")
        model = values["gmm"] + 1j * 2 * np.pi * f * values["cm"]
        _admittance_axes(grid[2], f, ym, model,
                         f"N1M admittance: gmm {values['gmm'] * 1e6:.2f} uS, "
                         f"cm {values['cm'] * 1e12:.3f} pF")
        h = gmir / ym
        h = h / h[0]
        ax = grid[0, 1]
        ax.semilogx(f, np.abs(h), "k.", ms=3, label="|H|, bench")
        ax.semilogx(f, np.abs(1 / (1 + 1j * 2 * np.pi * f * values["cm"] / values["gmm"])), "r-",
                    label="|H|, one pole gmm/cm")
        ax2 = ax.twinx()
        ax2.semilogx(f, np.degrees(np.angle(h)), "b.", ms=2, label="phase, bench")
        ax2.semilogx(f, np.degrees(np.angle(1 / (1 + 1j * 2 * np.pi * f * values["cm"]
                                                 / values["gmm"]))), "m-", label="phase, fit")
        ax2.set_ylabel("phase (deg)")
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylabel("N1 current per N1M current, normalized")
        ax.set_title("mirror transfer N1M to N1, fit to 30 MHz", fontsize=9)
        ax.legend(fontsize=7, loc="lower left")
        ax2.legend(fontsize=7, loc="center left")
        ax.grid(True, which="both", alpha=0.3)
    elif deck == "stage2.sp":
        ax = grid[0, 0]
        _, v1, (i_ng,) = _read(folder, "stage2.dat", "ing")
        i2q, i2max, gm2, v1q = (values[k] for k in ("i2q", "i2max", "gm2", "v1q"))
        ax.plot(v1, (i2q - i_ng) * 1e6, "k.", ms=3, label="bench, NG at its operating point")
        mid = os.path.join(folder, "stage2_mid.dat")
        if os.path.isfile(mid):
            _, v1m, (i_ngm,) = _read(folder, "stage2_mid.dat", "ing")
            ax.plot(v1m, (i_ngm[0] - i_ngm) * 1e6, "b.", ms=2, label="bench, NG halfway to VIN")
        ax.plot(v1, logistic(v1, i2max, i2q, gm2, v1q) * 1e6, "r-", label="logistic fit")
        ax.axhline(i2q * 1e6, color="g", lw=0.8, label="i2q")
        ax.set_xlabel("N1 (V)")
        ax.set_ylabel("pull-down current (uA)")
        ax.set_title(f"stage 2: i2q {i2q * 1e6:.2f} uA, i2max {i2max * 1e6:.2f} uA, "
                     f"gm2 {gm2 * 1e6:.1f} uS, v1q {v1q:.4f} V", fontsize=9)
        ax.legend(fontsize=7)
        ax.grid(True, alpha=0.3)
        grid[0, 1].axis("off")
        _, f, (yg,) = _read(folder, "ng.dat", "yg")
        model = values["g2"] + 1j * 2 * np.pi * f * values["c2"]
        _admittance_axes(grid[1], f, yg, model,
                         f"NG: g2 {values['g2'] * 1e6:.3f} uS, c2 {values['c2'] * 1e12:.3f} pF, "
                         "fit to 100 MHz")
        grid[2, 0].axis("off")
        grid[2, 1].axis("off")
    else:
        for row, (name, gm_name) in enumerate((("inner.dat", "gmi"), ("outer.dat", "gmo"))):
            _, vs, (i_drain, i_source) = _read(folder, name, "idrain", "isource")
            ibuf, gm, v_op = buffer_transfer("", vs, i_drain, i_source)
            channel = i_drain.max() - i_drain
            ax = grid[row, 0]
            ax.plot(vs, channel * 1e6, "k.", ms=3, label="channel current, bench")
            ax.plot(vs, (ibuf - gm * (vs - v_op)) * 1e6, "r-", label="ibuf - gm (V - V_op)")
            ax.axhline(0, color="g", lw=0.8)
            ax.set_ylim(-5, 2.5 * ibuf * 1e6)
            ax.set_xlabel(f"{'SI' if row == 0 else 'SO'} (V)")
            ax.set_ylabel("current (uA)")
            ax.set_title(f"{name[:-4]} buffer: channel {ibuf * 1e6:.2f} uA, "
                         f"{gm_name} {gm * 1e6:.1f} uS", fontsize=9)
            ax.legend(fontsize=7)
            ax.grid(True, alpha=0.3)
        ax = grid[0, 1]
        for name, vec, key, colour in (("ci.dat", "ici", "ci", "b"), ("co.dat", "ico", "co", "m")):
            _, f, (i,) = _read(folder, name, vec)
            ax.semilogx(f, i.imag / (2 * np.pi * f) * 1e12, colour + ".", ms=3,
                        label=f"{key}, bench")
            ax.axhline(values[key] * 1e12, color=colour, lw=0.8,
                       label=f"{key} {values[key] * 1e12:.3f} pF")
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylabel("capacitance (pF)")
        ax.legend(fontsize=7)
        ax.grid(True, which="both", alpha=0.3)
        grid[1, 1].axis("off")
        _, f, (yd,) = _read(folder, "damper.dat", "yd")
        g, c, rd, cd = damped_admittance("", f, yd, 100e6, values["rd"])
        w = 2 * np.pi * f
        model = g + 1j * w * c + 1j * w * cd / (1 + 1j * w * rd * cd)
        _admittance_axes(grid[2], f, yd, model,
                         f"N1 of kenrail_cbuf: damper {rd / 1e3:.2f} kohm (DC), {cd * 1e12:.3f} pF "
                         f"(with {g * 1e6:.2f} uS, {c * 1e12:.3f} pF), fit to 100 MHz")
    fig.suptitle(f"{deck} in {folder}", fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


# ---------------------------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kenrail.stagefit",
                                     description="Fit a stage or buffer block bench's data.")
    parser.add_argument("deck", choices=sorted(FITS), help="the deck's file name")
    parser.add_argument("folder", help="the run folder with the deck's wrdata files")
    parser.add_argument("--plot", metavar="PNG", help="also plot each fit against its data")
    args = parser.parse_args(argv)
    try:
        values = FITS[args.deck](args.folder)
        if args.plot:
            plot(args.deck, args.folder, args.plot)
    except FitError as exc:
        print(f"ERROR: {exc}")
        print(f"ERROR: {exc}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
