# The lock bench's sessions as they ran, and the first-cut review's FC6 case (an offset bias).
#
# [tt], [slow], [fast]: each corner's readings from the lock bench in the two-core CI run of commit
# 59c0417 (2026-12-22, schematic; the same in the runs of bf7d41f that day): the ring runs' control
# voltage (ring_tune_vctrl_v), the first session's shift (LOCK_SHIFT), and each session as printed:
# its control voltage, the preset's free-running error and, where the session went on, the centring
# read in lock. Session aiming replayed on these must give the same control voltages.

[tt]
vctrl_ring = 1.1000
shift = 2.1e-3
sessions = [
    { vctrl = 1.0850, preset = -1856e-6, lock = -158e-6 },
]

[slow]
vctrl_ring = 1.1280
shift = 2.3e-3
sessions = [
    { vctrl = 1.1115, preset = -1105e-6 },
    { vctrl = 1.1030, preset = -1894e-6 },
    { vctrl = 1.0986, preset = -2298e-6, lock = -16e-6 },
]

[fast]
vctrl_ring = 1.1430
shift = 1.3e-3
sessions = [
    { vctrl = 1.1337, preset = -246e-6 },
    { vctrl = 1.1262, preset = -1919e-6 },
    { vctrl = 1.1290, preset = -1330e-6, lock = -188e-6 },
]

# FC6: the ring's bias offset in the deck that runs, not in the ring runs that tuned it (the review's
# failing case: a preset tuned on another circuit). The deck is the slow corner's: its presets' line
# through the three readings above (0.093 a volt) and its shift in lock read by its whole session
# (lock less preset, 2.282e-3); an offset bias moves the ring's free-running frequency by `offset` at
# every control voltage. This is a model of the readings, not a simulation: an offset past what the
# control window (0.6-1.6 V) reaches must make the bench fail, one it reaches must lock.
[offset]
corner = "slow"
must_fail = [-0.06, 0.06]
must_lock = [-0.02, 0.0, 0.02]
