import numpy as np

UA = 1e-6
NS = 1e-9
VDD = 3.3
PERIOD = 500 * NS
TRACK = 250 * NS
GAP = 2 * NS
EDGE = 1 * NS
START = 10 * NS
# the input changes 150 ns before the sampling instant, so that sample is not settled
CHANGE = 100 * NS
SPIKE = 5 * UA
SETTLE = 10 * NS
TRACK_OFFSET = 30 * UA
SHARP = 1e-12


def sampling_instant(k):
    return START + k * PERIOD + TRACK


def hold_end(k):
    return START + (k + 1) * PERIOD - GAP


def uneven_grid(end, marks, rng, spacing=2 * NS):
    count = int(end / spacing)
    points = np.concatenate(([0.0, end], rng.uniform(0.0, end, count), marks))
    points = np.unique(points[(points >= 0) & (points <= end)])
    return points


def edges(time, rises, falls, high=VDD):
    value = np.zeros_like(time)
    for center in rises:
        value += np.clip((time - center) / EDGE + 0.5, 0.0, 1.0)
    for center in falls:
        value -= np.clip((time - center) / EDGE + 0.5, 0.0, 1.0)
    return high * value


def edge_marks(centers):
    centers = np.asarray(centers)
    return np.concatenate((centers - EDGE / 2, centers, centers + EDGE / 2))


def steps(time, changes, levels):
    value = np.full_like(time, levels[0])
    for center, before, after in zip(changes, levels[:-1], levels[1:]):
        value += (after - before) * np.clip((time - center) / EDGE + 0.5, 0.0, 1.0)
    return value


def clocked(ideal_p, ideal_n, held_p, held_n, vdd=VDD, seed=1, spacing=2 * NS, change=CHANGE):
    ideal_p, ideal_n = list(ideal_p), list(ideal_n)
    held_p, held_n = list(held_p), list(held_n)
    count = len(ideal_p)

    # one extra sample whose hold the record cuts short, with a wrong held value
    ideal_p.append(ideal_p[-1])
    ideal_n.append(ideal_n[-1])
    held_p.append(held_p[-1] + 40 * UA)
    held_n.append(held_n[-1] - 40 * UA)
    periods = np.arange(count + 1)
    end = sampling_instant(count) + 150 * NS

    phaz_rises = START + periods * PERIOD
    phaz_falls = phaz_rises + TRACK
    phh_rises = phaz_falls + GAP
    phh_falls = START + (periods + 1) * PERIOD - GAP
    changes = phaz_rises[1:] + change
    hold_starts = phh_rises
    hold_stops = phaz_rises + PERIOD

    marks = np.concatenate((
        edge_marks(phaz_rises), edge_marks(phaz_falls), edge_marks(phh_rises),
        edge_marks(phh_falls), edge_marks(changes),
        hold_starts - SHARP, hold_starts + SHARP, hold_stops - SHARP, hold_stops + SHARP,
    ))
    time = uneven_grid(end, marks, np.random.default_rng(seed), spacing)

    iop = np.empty_like(time)
    ion = np.empty_like(time)
    for k in periods:
        track = (time >= phaz_rises[k] - (PERIOD if k == 0 else 0)) & (time < hold_starts[k])
        hold = (time >= hold_starts[k]) & (time < hold_stops[k])
        transient = SPIKE * np.exp(-(time[hold] - hold_starts[k]) / SETTLE)
        iop[track] = held_p[k] + TRACK_OFFSET
        ion[track] = held_n[k] - TRACK_OFFSET
        iop[hold] = held_p[k] + transient
        ion[hold] = held_n[k] - 0.5 * transient

    return {
        "time": time,
        "iop": iop,
        "ion": ion,
        "iip": steps(time, changes, ideal_p),
        "iin": steps(time, changes, ideal_n),
        "phaz": edges(time, phaz_rises, phaz_falls, vdd),
        "phh": edges(time, phh_rises, phh_falls, vdd),
    }


def second_order(tau, zeta, wn):
    tau = np.maximum(tau, 0.0)
    if zeta < 1:
        damped = wn * np.sqrt(1 - zeta ** 2)
        return 1 - np.exp(-zeta * wn * tau) * (np.cos(damped * tau)
                                               + zeta * wn / damped * np.sin(damped * tau))
    slow = wn * (zeta - np.sqrt(zeta ** 2 - 1))
    fast = wn * (zeta + np.sqrt(zeta ** 2 - 1))
    return 1 - (fast * np.exp(-slow * tau) - slow * np.exp(-fast * tau)) / (fast - slow)


def loop(zeta, wn=2 * np.pi * 20e6, step=2 * UA, gain=2e3, seed=3, ripple=0.0, step_at=None):
    rng = np.random.default_rng(seed)
    step_at = START + PERIOD + 20 * NS if step_at is None else step_at
    end = START + 2 * PERIOD + TRACK + 50 * NS
    periods = np.arange(3)
    phaz_rises = START + periods * PERIOD
    phaz_falls = phaz_rises + TRACK

    # ngspice-like steps: fine after the step and the clock edges, coarse elsewhere
    fine = step_at + np.cumsum(np.geomspace(2e-12, 1.5 * NS, 80))
    marks = np.concatenate((edge_marks(phaz_rises), edge_marks(phaz_falls),
                            [step_at - EDGE / 2, step_at + EDGE / 2], fine))
    time = uneven_grid(end, marks, rng, spacing=1 * NS)

    # a ramp input, the loop answering each part of it
    delays = np.linspace(-EDGE / 2, EDGE / 2, 41)
    response = np.mean([second_order(time - step_at - d, zeta, wn) for d in delays], axis=0)
    fast = 0.3 * np.exp(-np.maximum(time - step_at, 0.0) / (0.2 * NS)) * (time > step_at)
    diff = 1.5e-3 + step * gain * (response + fast)
    diff += ripple * step * gain * np.sign(np.sin(2 * np.pi * (time - step_at) / (20 * NS)))

    # the pins move when the loop opens in hold
    phaz = edges(time, phaz_rises, phaz_falls)
    diff += 3e-3 * (1 - phaz / VDD)

    common = 1.2 + 0.05 * np.sin(2 * np.pi * time / (300 * NS))
    inputs = np.clip((time - step_at) / EDGE + 0.5, 0.0, 1.0) * step
    return {
        "time": time,
        "vinp": common + diff / 2,
        "vinn": common - diff / 2,
        "va": common + diff / 2,
        "vb": common - diff / 2,
        "d3r": 1.0 + step * gain * response / 2,
        "d3f": 1.0 - step * gain * response / 2,
        "iip": 30 * UA + inputs / 2,
        "iin": 30 * UA - inputs / 2,
        "phaz": phaz,
    }


def write_table(path, table, names=None):
    names = list(table) if names is None else names
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in data:
            handle.write("".join(f"{value: .10e} " for value in row) + "\n")
    return path
