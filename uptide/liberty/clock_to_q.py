from uptide.liberty.bench import LOAD_HIGH, PREPARE, PREPARE_LEAD, START, settle
from uptide.liberty.spice import SimulationError
from uptide.liberty.waves import FAST, RAMP


class ClockToQ:
    def clock_to_q(self, slew, load):
        """Delay and slew of Q rising and falling, and the energy of each edge, at one point."""
        half = RAMP * slew / 2
        window = max(settle(load), half + 0.3)  # from the clock's 50% point
        fall_1 = START + LOAD_HIGH
        data_1 = fall_1 + PREPARE
        # the edge that loads 0 may find Q high from the operating point, so Q gets a whole
        # settling window at this load before the measured edge
        rise_2 = max(data_1 + PREPARE_LEAD, START + settle(load)) + half
        end_2 = rise_2 + window
        fall_2 = end_2 + FAST
        data_2 = fall_2 + PREPARE
        rise_3 = data_2 + PREPARE_LEAD + half
        stop = rise_3 + window
        clock = self.wave(0, [(START, FAST), (fall_1, FAST), (rise_2, slew), (fall_2, FAST), (rise_3, slew)])
        data = self.wave(0, [(data_1, FAST), (data_2, FAST)])
        waves = {self.row.clock: clock, self.row.data[0]: data}
        waves.update({name: self.wave(1, []) for name in self.selects})
        v = self.vdd
        ns = 1e-9
        clk = self.row.clock.lower()
        measures = {
            "delay_rise": f"TRIG v({clk}) VAL={v / 2} RISE=2 TARG v(q) VAL={v / 2} RISE=1 TD={fall_1 * ns}",
            "delay_fall": f"TRIG v({clk}) VAL={v / 2} RISE=3 TARG v(q) VAL={v / 2} FALL=1 TD={fall_2 * ns}",
            "slew_rise": f"TRIG v(q) VAL={0.2 * v} RISE=1 TD={fall_1 * ns} TARG v(q) VAL={0.8 * v} RISE=1 TD={fall_1 * ns}",
            "slew_fall": f"TRIG v(q) VAL={0.8 * v} FALL=1 TD={fall_2 * ns} TARG v(q) VAL={0.2 * v} FALL=1 TD={fall_2 * ns}",
            "charge_rise": f"INTEG i(vvdd) FROM={(rise_2 - half - 0.05) * ns} TO={end_2 * ns}",
            "charge_fall": f"INTEG i(vvdd) FROM={(rise_3 - half - 0.05) * ns} TO={stop * ns}",
            "leak_high": f"AVG i(vvdd) FROM={(end_2 - 0.5) * ns} TO={end_2 * ns}",
            "leak_low": f"AVG i(vvdd) FROM={(stop - 0.5) * ns} TO={stop * ns}",
        }
        values = self.run(waves, load, stop, measures)
        missing = [name for name, value in values.items() if value is None]
        if missing:
            raise SimulationError(f"{self.session.folder}/session.log: CLK to Q at {slew} ns, {load} pF: "
                                  f"no {', '.join(missing)}")
        span_rise = (end_2 - rise_2 + half + 0.05) * ns
        span_fall = (stop - rise_3 + half + 0.05) * ns
        energy_rise = -v * values["charge_rise"] + v * values["leak_high"] * span_rise - load * 1e-12 * v * v
        energy_fall = -v * values["charge_fall"] + v * values["leak_low"] * span_fall
        return {
            "cell_rise": values["delay_rise"] / ns, "cell_fall": values["delay_fall"] / ns,
            "rise_transition": values["slew_rise"] / ns, "fall_transition": values["slew_fall"] / ns,
            "rise_power": energy_rise * 1e12, "fall_power": energy_fall * 1e12,
        }
