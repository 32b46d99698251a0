"""Power-down and standby supply current from pd_current_off.txt, pd_current_on.txt and standby_current.txt"""

from . import measure, post

# The gates that power-down pulls to vdd have charged by then at every corner
WINDOW_S = (1.5e-6, 2.0e-6)


def supply_ua(path, vdd, power_down=True):
    wave = measure.read_wrdata(path, ["v(clk)", "v(pd)", "i(vvdd)"])
    time = wave["time"]
    if power_down:
        down = measure.first_crossing(time, wave["v(pd)"], vdd / 2, rising=True)
        if down >= WINDOW_S[0]:
            raise measure.MeasureError(f"{path.name}: pd rises at {down * 1e9:.1f} ns, inside the averaging window")
    elif wave["v(pd)"].max() > 0.1 * vdd:
        raise measure.MeasureError(f"{path.name}: pd is not low in standby")

    # Check that clk is low through the window
    inside = (time >= WINDOW_S[0]) & (time <= WINDOW_S[1])
    if wave["v(clk)"][inside].max() > 0.1 * vdd:
        raise measure.MeasureError(f"{path.name}: clk is not low")
    return -measure.average_current(time, wave["i(vvdd)"], *WINDOW_S) * 1e6


def figures(folder, vdd):
    return {
        "supply_ua": supply_ua(folder / "pd_current_off.txt", vdd),
        "supply_source_on_ua": supply_ua(folder / "pd_current_on.txt", vdd),
        "standby_ua": supply_ua(folder / "standby_current.txt", vdd, power_down=False),
    }


if __name__ == "__main__":
    post.main(lambda: figures(post.run_folder(), post.supply()))
