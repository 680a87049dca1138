from uptide.liberty.bench import settle
from uptide.liberty.spice import SimulationError
from uptide.liberty.waves import FAST, RAMP


class ClockToQ:
    def clock_to_q(self, slew, load):
        """Delay and slew of Q rising and falling, and the energy of each edge, at one point."""
        ramp = RAMP * slew
        gap = ramp + settle(load)
        rise_1 = 0.5 + ramp
        fall_1 = rise_1 + gap
        rise_2 = fall_1 + gap
        fall_2 = rise_2 + gap
        rise_3 = fall_2 + gap
        stop = rise_3 + gap
        clock = self.wave(0, [(rise_1, slew), (fall_1, slew), (rise_2, slew), (fall_2, slew), (rise_3, slew)])
        data = self.wave(0, [(fall_1 + gap / 2, FAST), (fall_2 + gap / 2, FAST)])
        enable = self.wave(1, [])
        v = self.vdd
        ns = 1e-9
        measures = {
            "delay_rise": f"TRIG v(clk) VAL={v / 2} RISE=2 TARG v(q) VAL={v / 2} RISE=1 TD={fall_1 * ns}",
            "delay_fall": f"TRIG v(clk) VAL={v / 2} RISE=3 TARG v(q) VAL={v / 2} FALL=1 TD={fall_2 * ns}",
            "slew_rise": f"TRIG v(q) VAL={0.2 * v} RISE=1 TD={fall_1 * ns} TARG v(q) VAL={0.8 * v} RISE=1 TD={fall_1 * ns}",
            "slew_fall": f"TRIG v(q) VAL={0.8 * v} FALL=1 TD={fall_2 * ns} TARG v(q) VAL={0.2 * v} FALL=1 TD={fall_2 * ns}",
            "charge_rise": f"INTEG i(vvdd) FROM={(rise_2 - ramp) * ns} TO={(rise_2 + gap - ramp) * ns}",
            "charge_fall": f"INTEG i(vvdd) FROM={(rise_3 - ramp) * ns} TO={(rise_3 + gap - ramp) * ns}",
            "leak_high": f"AVG i(vvdd) FROM={(rise_2 + gap - ramp - 0.5) * ns} TO={(rise_2 + gap - ramp) * ns}",
            "leak_low": f"AVG i(vvdd) FROM={(stop - 0.5) * ns} TO={stop * ns}",
        }
        values = self.run({"CLK": clock, "D": data, "DE": enable}, load, stop, measures)
        missing = [name for name, value in values.items() if value is None]
        if missing:
            raise SimulationError(f"{self.session.folder}/session.log: CLK to Q at {slew} ns, {load} pF: "
                                  f"no {', '.join(missing)}")
        window = gap * ns
        energy_rise = -v * values["charge_rise"] + v * values["leak_high"] * window - load * 1e-12 * v * v
        energy_fall = -v * values["charge_fall"] + v * values["leak_low"] * window
        return {
            "cell_rise": values["delay_rise"] / ns, "cell_fall": values["delay_fall"] / ns,
            "rise_transition": values["slew_rise"] / ns, "fall_transition": values["slew_fall"] / ns,
            "rise_power": energy_rise * 1e12, "fall_power": energy_fall * 1e12,
        }
