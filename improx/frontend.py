"""The whole IMPROX circuit on its bench, run as one ngspice transient that stops at
each held sample (command benches whole, inl, wakeup, trim).

Bench (specification, "The check"): the sensor is cx plus ten switched 100 fF steps
behind 1 kohm; VDDA and VDDD from the corner's supplies; IBIAS from a kit PMOS mirror on
its own bench supply at VDDA (its output current is counted at VDDA); CLK 1.92 MHz with
5 ns edges from its source; RST_N, PD, TRIM, RANGE and TEST through 1 kohm into 1 pF pin
loads (TEST low unless a bench sets a test code); VOUT loaded by 5 pF || 1 Mohm.
Each held sample is read two ticks after S21 opens, and the run checks that S21 did open
in that cycle, so no stale sample is ever read.
"""
import os
import re

import numpy as np

from .spice import Session, SpiceError, check_cosim, environment, place_cosim, read_text
from .trim import N_NOMINAL, code_bits, search

F_CLK = 1.92e6
T_TICK = 1.0 / F_CLK
T_CYCLE = 64 * T_TICK
T_RELEASE = 5e-6          # power-down held from t = 0, released here
N_STEPS = 10              # electrode steps of 100 fF: 0 .. 1 pF
C_STEP = 0.1e-12
N_TEST = 8                # production test codes k = TEST[2:0]: C_T = k x 125 fF

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def si(text):
    m = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([fpnum]?)\s*[fF]?\s*", str(text))
    if not m:
        raise ValueError(f"not a value: {text!r}")
    return float(m.group(1)) * _SI[m.group(2)]


def bench_netlist(vdd, vddd, cx):
    """The bench around the IP (ideal elements here are the bench's, outside the IP)."""
    lines = [
        "* bench: supplies",
        f"VDDA vdda 0 {vdd}",
        f"VDDD vddd 0 {vddd}",
        "* bench: IBIAS from a kit PMOS mirror on its own bench supply, 5 uA",
        f"VBS vbs 0 {vdd}",
        "IREF pgate 0 5u",
        "XMB1 pgate pgate vbs vbs sg13_lv_pmos w=4u l=2u",
        "XMB2 ibm pgate vbs vbs sg13_lv_pmos w=4u l=2u",
        "VIBM ibm ibias 0",
        "* bench: the sensor, cx plus ten 100 fF steps, behind 1 kohm",
        "RSE sense se 1k",
        f"CX se 0 {cx:.6g}",
        ".model swstep sw vt=0.5 vh=0.1 ron=1 roff=1e13",
    ]
    for k in range(N_STEPS):
        lines += [f"CD{k} se sd{k} {C_STEP:.6g}", f"SD{k} sd{k} 0 dc{k} 0 swstep",
                  f"VDC{k} dc{k} 0 0"]
    lines += [
        "* bench: CLK with 5 ns edges straight from its source: it reaches nothing but the",
        "* sequencer's input (d_cosim), and a pin load's 1 ns time constant after every edge",
        "* cost a third of the transient's time points (design notes, \"CI time\", item 20)",
        f"VCLK clk 0 pulse(0 {vddd} 0 5n 5n {T_TICK / 2 - 5e-9:.6g} {T_TICK:.6g})",
        "* bench: the other logic inputs through 1 kohm into 1 pF pin loads",
        f"VRST rsts 0 {vddd}", "RRST rsts rst_n 1k", "CRST rst_n 0 1p",
        f"VPD pds 0 {vddd}", "RPD pds pd 1k", "CPD pd 0 1p",
    ]
    for name in [f"trim{i}" for i in range(6)] + ["range0", "range1"] + [f"test{i}" for i in range(3)]:
        lines += [f"V{name} {name}s 0 0", f"R{name} {name}s {name} 1k", f"C{name} {name} 0 1p"]
    lines += [
        "* the IP",
        "XDUT vdda vddd 0 sense vout ibias clk rst_n pd trim0 trim1 trim2 trim3 trim4 trim5",
        "+ range0 range1 test0 test1 test2 valid improx",
        "* bench: VOUT load",
        "CL vout 0 5p", "RL vout 0 1meg",
        ".save v(vout) v(xdut.s21i) v(xdut.validi) v(xdut.pdai) v(valid) i(vdda) i(vddd) i(vibm)",
    ]
    return "\n".join(lines)


def check_sequencer(s, vddd, pda, run_dir):
    """After a run held in power-down: the sequencer drives PDA (vector pda) to VDDD. One
    that did not load leaves it at 0 V, or at VDDD/2 (undefined); a run without this check
    went on to its first held sample (78 s of wall time at tt) before it failed."""
    v = s.last(pda)
    if not 0.9 * vddd < v < 1.1 * vddd:
        raise SpiceError(f"the sequencer does not act: {pda} reads {v:.3g} V in power-down, "
                         f"not VDDD = {vddd} V (d_cosim model seq_rtl, file seq_cosim.vvp "
                         f"in {run_dir})")


class FrontEnd:
    """One transient of the whole circuit, stepped by held samples.

    rshunt = 1e12 ohm from every node: without it a mismatch sample's first operating point
    failed (design notes, "Whole circuit"); 0.6 pA at VCM moves a held 1 pF node by ~20 uV in a cycle."""

    def __init__(self, name, cx=20e-12, options="method=gear reltol=1e-3 rshunt=1e12", tmax=None):
        # reltol 1e-3 (ngspice's default) with gear: 1.35 to 1.46 times faster than 1e-4, the
        # held values the same within 20 uV at every corner. Step cap 100 ns: with ngspice's
        # analog trtol restored (xtrtol = 7) the 20 ns cap set the step between clock edges,
        # and 100 ns runs 18 % faster with held values within 0.02 mV (design notes, "CI
        # time", item 18)
        self.tmax = tmax or 100e-9
        self.env = environment()
        self.vdd, self.vddd = self.env["vdd"], self.env["vddd"]
        self.dir = self.env["dir"]
        # the sequencer: cells/seq_logic.spice names its d_cosim file seq_cosim.vvp relative
        # to the run folder (ngspice lowercases .model lines; a path through a folder named
        # with a capital would not open), so the built file is copied here first, and the
        # cell must name it so before ngspice starts (a file that does not open can hang it)
        place_cosim(os.path.join(self.env["root"], "build", "seq_cosim.vvp"), self.dir)
        check_cosim(os.path.join(self.env["root"], "cells", "seq_logic.spice"), self.dir)
        deck = "\n".join([
            f"* IMPROX whole-circuit bench {name}",
            read_text(self.env["header"]),
            read_text(self.env["netlist"]),
            ".include cells/improx.spice",
            f".options {options}",
            bench_netlist(self.vdd, self.vddd, cx),
            ".end", ""])
        self.deck = os.path.join(self.dir, f"{name}.sp")
        with open(self.deck, "w", encoding="utf-8") as f:
            f.write(deck)
        self.s = Session(self.deck, self.dir, os.path.join(self.dir, f"{name}.ngspice.log"))
        self.s.cmd(f"setcs sourcepath = ( $sourcepath {self.env['root']} )")
        self.t = 0.0
        self.pd = True                  # VPD starts at VDDD: power-down from t = 0
        self.started = False
        self.next_sample = None
        self.s21_falls = 0

    # --- bench sources ---------------------------------------------------------------
    def set_code(self, n):
        rng, trim = code_bits(n)
        for i in range(6):
            self.s.cmd(f"alter vtrim{i} dc = {self.vddd if trim >> i & 1 else 0}")
        for i in range(2):
            self.s.cmd(f"alter vrange{i} dc = {self.vddd if rng >> i & 1 else 0}")

    def set_test(self, k):
        """Production test code k = TEST[2:0] (0 .. 7): C_T = k x 125 fF on SENSE."""
        if not (isinstance(k, int) and 0 <= k < N_TEST):
            raise ValueError(k)
        for i in range(3):
            self.s.cmd(f"alter vtest{i} dc = {self.vddd if k >> i & 1 else 0}")

    def set_step(self, k):
        """Electrode change of k * 100 fF (k = 0 .. 10)."""
        if not 0 <= k <= N_STEPS:
            raise ValueError(k)
        for i in range(N_STEPS):
            self.s.cmd(f"alter vdc{i} dc = {1.0 if i < k else 0.0}")

    def set_pd(self, on):
        self.s.cmd(f"alter vpd dc = {self.vddd if on else 0}")
        self.pd = bool(on)

    # --- time ------------------------------------------------------------------------
    def run_to(self, t):
        if t <= self.t:
            raise SpiceError(f"run_to {t} is not after {self.t}")
        # 'time > t', not 'time = t': an equality that the time steps happen to miss never
        # stops the run, which then goes on to the end of the transient
        self.s.cmd("delete all")
        self.s.cmd(f"stop when time > {t:.9g}")
        if not self.started:
            # ngspice lowers trtol from its default 7 to 1 for the whole circuit when it holds
            # an XSPICE 'A' device (here d_cosim); xtrtol keeps the analog default (design
            # notes, "CI time", item 16: 28 % less CPU, held values within 11 uV)
            self.s.cmd("set xtrtol=7")
            if not self.pd:
                raise SpiceError("the first run must start in power-down, where the sequencer "
                                 "is checked")
            self.s.cmd(f"tran {self.tmax:.3g} 5m 0 {self.tmax:.3g}")
            self.started = True
            check_sequencer(self.s, self.vddd, "v(xdut.pdai)", self.dir)
        else:
            self.s.cmd("resume")
        now = self.s.last("time")
        if abs(now - t) > 25e-9:
            raise SpiceError(f"transient stopped at {now}, not at {t}")
        self.t = now

    def _last_fall(self):
        """Time of the sequencer's last S21 opening so far, or None."""
        out = self.s.cmd(f"meas tran s21f when v(xdut.s21i)={self.vddd / 2} fall=LAST", check=False)
        if "failed" in out.lower() or not re.search(r"s21f\s*=\s*[-+0-9.eE]+", out):
            return None
        return self.s.value("s21f")

    def release(self):
        """Power-down until T_RELEASE, then release; finds the first cycle's S21 opening
        (2 synchroniser ticks, 64 warm-up ticks, S21 opens after tick 60) and returns that
        first held sample. After it, whatever the bench alters acts from the next cycle's
        first tick, so each later held() reads a cycle run wholly with the new setting."""
        self.set_pd(True)
        self.run_to(T_RELEASE)
        self.set_pd(False)
        self.run_to(T_RELEASE + (2 + 64 + 60 - 8) * T_TICK)
        if self._last_fall() is not None:
            raise SpiceError("S21 opened during warm-up")
        for _ in range(32):
            self.run_to(self.t + T_TICK)
            t_fall = self._last_fall()
            if t_fall is not None:
                break
        else:
            raise SpiceError("S21 never opened after release")
        self.next_sample = t_fall + 2 * T_TICK
        return self.held()

    def start(self, code=N_NOMINAL):
        """Code set, no electrode step, power-down release; returns the first held sample."""
        self.set_code(code)
        self.set_step(0)
        return self.release()

    def start_trimmed(self):
        """start(), then the trim search of improx/trim.py, one CDS cycle a reading, with
        start()'s own held sample at the nominal code as its first decision; leaves
        the code found set and returns (n, v_n, log): v_n is the held VOUT of the search's
        own cycle at code n, log the (code, VOUT - VDDA/2) of each reading. v_n is read
        in the first cycle after a code jump (or is the first sample after release, 0.4 mV
        from settled at tt), and a held sample carries 0.40 / 0.54 / 0.54 % of the change
        since the cycle before at tt / ss_cold / ff_hot (C_SP22 floating while S21 writes
        C_SP21: their 3.4 fF of drawn coupling and pair 1's gate, and at ss_cold the DDA
        still settling; design notes, "Whole circuit"), so v_n lies up to ~0.5 mV from the
        settled value after a jump of seven codes: good for a full scale, not for a +0 pF
        point, which benches read in a fresh cycle at code n."""
        vref = self.vdd / 2
        v_first = self.start()          # the first held sample, at the nominal code
        n, off, log = search(lambda c: (self.set_code(c), self.held() - vref)[1],
                             first=(N_NOMINAL, v_first - vref))
        self.set_code(n)
        return n, off + vref, log

    def held(self):
        """Run to the next held sample and return VOUT there (V). Each call is one CDS
        cycle, and the cycle's own S21 opening must lie in the tick before it."""
        if self.next_sample is None:
            raise SpiceError("held() before release()")
        self.run_to(self.next_sample)
        t_fall = self._last_fall()
        if t_fall is None or not 1.5 * T_TICK < self.t - t_fall < 2.5 * T_TICK:
            raise SpiceError(f"no S21 opening just before the held sample at {self.t:.6g} s")
        v = self.s.last("v(vout)")
        self.next_sample += T_CYCLE
        return v

    def waveform(self, vector, t_from):
        """(t, v) of a saved vector from t_from to now."""
        path = os.path.join(self.dir, f"wave_{re.sub(r'[^a-z0-9]', '_', vector.lower())}.dat")
        self.s.cmd(f"wrdata {path} {vector}")
        data = np.loadtxt(path, ndmin=2)
        keep = data[:, 0] >= t_from
        return data[keep, 0], data[keep, 1]

    def close(self):
        self.s.close()
