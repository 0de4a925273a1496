#include "Vkaoli_logic.h"
#include "loop_model.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <deque>
#include <functional>
#include <map>
#include <memory>
#include <stdexcept>

namespace {

constexpr double pi = 3.14159265358979323846;

enum State { RESET, BIAS, SEARCH, KVCO, TRIM, TRACK, ALIGN, INJECT, LOCKED, FAIL, MANUAL };
const char *state_names[16] = {"reset", "bias",   "search", "kvco",   "trim", "track", "align", "inject",
                               "locked", "fail", "manual", "state11", "state12", "state13", "state14", "state15"};
enum Address { CONTROL, F_REF, BAND, ICP, TRIM_CODE, STATUS, CAUSE, COUNT };
enum Cause { NO_BIAS = 1, NO_DIVIDER = 2, NO_BAND = 3, KVCO_RANGE = 4, ALIGN_RANGE = 6 };

// sizes in reference cycles
constexpr uint64_t lock_cycles = 250000;
constexpr uint64_t centring_cycles = 4096;
constexpr uint64_t bias_timeout_cycles = 65536 * 4;

std::string format(const char *text, ...)
{
    char line[512];
    va_list args;
    va_start(args, text);
    std::vsnprintf(line, sizeof line, text, args);
    va_end(args);
    return line;
}

struct Totals {
    int cases = 0, checks = 0, failures = 0;
} totals;

class Case {
public:
    explicit Case(const std::string &name) : name(name)
    {
        std::printf("case %s\n", name.c_str());
        ++totals.cases;
    }
    ~Case()
    {
        std::printf("case %s: %s\n", name.c_str(), failed ? "FAIL" : "PASS");
        std::fflush(stdout);
    }
    bool check(bool ok, const std::string &what)
    {
        std::printf("  %s %s\n", ok ? "PASS" : "FAIL", what.c_str());
        ++totals.checks;
        if (!ok) {
            ++totals.failures;
            ++failed;
        }
        return ok;
    }

private:
    std::string name;
    int failed = 0;
};

// kaoli_logic with its loops closed around the loop model
class Bench {
public:
    Bench(const Corner &corner, int mhz, uint64_t seed) : mhz(mhz), loop(corner, mhz * 1e6, seed)
    {
        context = std::make_unique<VerilatedContext>();
        context->randReset(2);
        context->randSeed(int(seed));
        top = std::make_unique<Vkaoli_logic>(context.get());
        top->bus_we = 0;
        top->bus_addr = STATUS;
        top->bus_wdata = 0;

        // power comes up with the flops at random, then reset is asserted
        top->rst_ni = 1;
        evaluate();
        top->rst_ni = 0;
        evaluate();
    }
    ~Bench() { top->final(); }

    // one event of the model, and the logic wherever its inputs moved
    void step()
    {
        Pins before = loop.pins;
        loop.advance();
        if (!(loop.pins == before))
            evaluate();
    }

    void run(uint64_t cycles)
    {
        double end = loop.time() + cycles * loop.period();
        while (loop.time() < end)
            step();
    }

    bool run_until(const std::function<bool()> &done, uint64_t cycles)
    {
        double end = loop.time() + cycles * loop.period();
        while (!done()) {
            if (loop.time() >= end)
                return false;
            step();
        }
        return true;
    }

    // a write, then two clk_logic cycles for the registers behind it; a bus that hangs ends the run
    void write(int address, int data)
    {
        writes.push_back({address, data});
        if (!run_until([&] { return writes.empty() && !top->bus_we; }, 64))
            throw std::runtime_error(format("a write to register %d did not complete", address));
        run(8);
    }

    int read(int address)
    {
        top->bus_addr = address;
        top->eval();
        int data = top->bus_rdata;
        top->bus_addr = STATUS;
        top->eval();
        return data;
    }

    void release()
    {
        run(8);
        top->rst_ni = 1;
        evaluate();
        run(8);
        history.clear();
        failed = tracked = false;
    }

    void start()
    {
        release();
        enabled_at = loop.time();
        enabled_edges = loop.ref_edges;
        write(F_REF, mhz);
        write(CONTROL, 0x01);
    }

    bool lock() { return run_until([&] { return state == LOCKED; }, lock_cycles); }

    // the band the search should find: the model's count nearest 2048 at Vmid, ties to the lower band
    int nearest_band() const
    {
        int best = 0;
        for (int band = 1; band < 32; ++band)
            if (std::abs(loop.count(band, Loop::Vmid) - 2048) < std::abs(loop.count(best, Loop::Vmid) - 2048))
                best = band;
        return best;
    }

    // a band the window's one-count steps can't tell from the nearest is as good
    bool band_matches(int band) const
    {
        double found = std::abs(loop.count(band, Loop::Vmid) - 2048);
        double best = std::abs(loop.count(nearest_band(), Loop::Vmid) - 2048);
        return band == nearest_band() || found <= best + 2;
    }

    int entered(int wanted, double after = 0) const
    {
        int times = 0;
        for (auto &[t, s] : history)
            times += (s == wanted && t >= after);
        return times;
    }

    int mhz;
    Loop loop;
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vkaoli_logic> top;

    int state = -1;
    std::vector<std::pair<double, int>> history;
    double enabled_at = 0;
    uint64_t enabled_edges = 0;
    bool failed = false, tracked = false;
    std::function<void()> watch;

private:
    void evaluate()
    {
        top->clk_ref = loop.pins.clk_ref;
        top->div = loop.pins.div;
        top->early = loop.pins.early;
        top->slip = loop.pins.slip;
        top->vwin_hi = loop.pins.vwin_hi;
        top->vwin_lo = loop.pins.vwin_lo;
        top->vbg_ok = loop.pins.vbg_ok;
        top->eval();

        Codes codes;
        codes.band = top->band;
        codes.icp = top->icp;
        codes.trim = top->trim;
        codes.preset = top->preset;
        codes.trk_en = top->trk_en;
        codes.inj_en = top->inj_en;
        codes.div_rst_n = top->div_rst_n;
        codes.slip_clr = top->slip_clr;
        loop.apply(codes);

        // an SoC's write: address and data after a rising clk_logic, taken at the next
        if (top->clk_logic && !clk_logic) {
            if (top->bus_we) {
                top->bus_we = 0;
                top->bus_addr = STATUS;
                writes.pop_front();
                top->eval();
            } else if (!writes.empty()) {
                top->bus_we = 1;
                top->bus_addr = writes.front().first;
                top->bus_wdata = writes.front().second;
                top->eval();
            }
        }
        clk_logic = top->clk_logic;

        // the bus rests on the status register
        if (!top->bus_we && top->rst_ni) {
            int now = top->bus_rdata & 15;
            if (now != state) {
                state = now;
                history.push_back({loop.time(), state});
            }
        }
        failed = failed || top->fail || state == FAIL;
        tracked = tracked || top->trk_en;
        if (watch)
            watch();
    }

    std::deque<std::pair<int, int>> writes;
    bool clk_logic = false;
};

double us(double seconds) { return seconds * 1e6; }

// the states' durations up to LOCKED, for the register document
void print_state_times(const Bench &bench)
{
    std::vector<int> order;
    double spent[16] = {};
    for (size_t k = 0; k + 1 < bench.history.size() && bench.history[k].second != LOCKED; ++k) {
        int state = bench.history[k].second;
        if (std::find(order.begin(), order.end(), state) == order.end())
            order.push_back(state);
        spent[state] += bench.history[k + 1].first - bench.history[k].first;
    }
    for (int state : order)
        std::printf("state_%s_us = %.3f\n", state_names[state], us(spent[state]));
    for (auto &[t, state] : bench.history)
        if (state == LOCKED) {
            std::printf("lock_us = %.3f\n", us(t - bench.enabled_at));
            break;
        }
}

// returns the detector's offset (divided clock less delayed reference) with the ring on the
// injection's null at the trim that the first INJECT began with, in seconds
double cold_start(const Corner &corner, const std::string &name, int mhz, uint64_t seed, bool state_times)
{
    Case c(name);
    Bench bench(corner, mhz, seed);
    Loop &loop = bench.loop;
    int inject_trim = -1;
    bench.watch = [&] {
        if (inject_trim < 0 && bench.state == INJECT)
            inject_trim = bench.top->trim;
    };
    bench.start();

    bool locked = bench.lock();
    bench.watch = nullptr;
    c.check(locked, locked ? format("LOCKED %.1f us after enable (%llu reference cycles)",
                                    us(loop.time() - bench.enabled_at),
                                    (unsigned long long)(loop.ref_edges - bench.enabled_edges))
                           : format("not LOCKED within %llu reference cycles", (unsigned long long)lock_cycles));
    c.check(!bench.failed, "no FAIL on the way");

    int band = bench.top->band, nearest = bench.nearest_band();
    c.check(locked && bench.band_matches(band),
            format("band %d, the model's nearest %d (counts %.1f and %.1f at Vmid)", band, nearest,
                   loop.count(band, Loop::Vmid), loop.count(nearest, Loop::Vmid)));

    double dN = loop.dN(band);
    int rule = trim_code(dN, mhz * 1e6, corner), code = bench.top->icp;
    c.check(locked && std::abs(code - rule) <= 1,
            format("icp code %d, loop.py's trim_code %d on the model's dN %.1f", code, rule, dN));

    // the centring from the middle code to its balance, then three periods of its limit cycle
    double balance = loop.balance_code();
    uint64_t periods = uint64_t(std::abs(balance - bench.top->trim)) + 6;
    uint64_t slips = loop.slips_set;
    int trim_low = 255, trim_high = 0;
    bool stayed = true;
    bench.watch = [&] { stayed = stayed && bench.state == LOCKED && !bench.top->lol; };
    bench.run((periods - 3) * centring_cycles);
    bench.watch = [&] {
        stayed = stayed && bench.state == LOCKED && !bench.top->lol;
        trim_low = std::min<int>(trim_low, bench.top->trim);
        trim_high = std::max<int>(trim_high, bench.top->trim);
    };
    bench.run(3 * centring_cycles);
    bench.watch = nullptr;

    c.check(locked && loop.slips_set == slips, format("no slip in %llu reference cycles after lock",
                                                      (unsigned long long)(periods * centring_cycles)));
    c.check(locked && stayed, "stays LOCKED with lol low");
    c.check(locked && trim_low >= balance - 2 && trim_high <= balance + 2,
            format("trim %d-%d over the last three centring periods, the model's balance %.2f", trim_low, trim_high,
                   balance));
    if (state_times)
        print_state_times(bench);
    return inject_trim < 0 ? std::nan("") : -(corner.detector_zero + (inject_trim - trim_middle) * corner.trim_step);
}

// the corner with its detector's zero, sampler's clock and trim step as the lock bench found them
Corner transistor_placed(const Corner &corner)
{
    Corner placed = corner;
    placed.trim_step = corner.transistors.trim_step;
    placed.detector_zero = corner.transistors.detector_zero;
    placed.sampler_offset = corner.transistors.sampler_offset;
    placed.sampler_free_offset = corner.transistors.sampler_free_offset;
    return placed;
}

void loss_of_lock(const Corner &corner)
{
    Case c("loss_of_lock");
    Bench bench(corner, 200, 11);
    Loop &loop = bench.loop;
    bench.start();
    bool locked = bench.lock();
    c.check(locked, "LOCKED before the step");
    bench.run(centring_cycles);

    // a step of the whole ring's frequency, past the injection's hold range
    double stepped = loop.time();
    loop.shift(0.05);
    bool lost = bench.run_until([&] { return bench.state != LOCKED; }, 1024);
    c.check(locked && lost, format("leaves LOCKED %.2f us after a 5 %% step of the ring", us(loop.time() - stepped)));
    c.check(lost && bench.top->lol && (bench.read(STATUS) & 0x20), "lol set, on its pin and in status");
    bool relocked = bench.lock();
    c.check(lost && bench.entered(SEARCH, stepped) > 0 && relocked,
            format("SEARCH, then LOCKED again %.1f us after the step", us(loop.time() - stepped)));
    int band = bench.top->band;
    c.check(relocked && bench.band_matches(band),
            format("band %d for the stepped ring, the model's nearest %d", band, bench.nearest_band()));
    c.check(!bench.failed, "no FAIL");
}

void slip(const Corner &corner)
{
    Case c("slip");
    Bench bench(corner, 175, 12);
    Loop &loop = bench.loop;
    bench.start();
    bool locked = bench.lock();
    c.check(locked, "LOCKED before the kick");
    bench.write(STATUS, 0x20);
    bench.run(centring_cycles);
    int before = bench.read(CAUSE) >> 3;

    // one output cycle more through the divider than the reference asks for
    double kicked = loop.time();
    uint64_t slips = loop.slips_set;
    loop.kick(2 * pi);
    bool lost = bench.run_until([&] { return bench.state != LOCKED; }, 256);
    int after = bench.read(CAUSE) >> 3;
    c.check(locked && loop.slips_set > slips, "the detector's slip flag is set by a one-cycle phase kick");
    c.check(locked && lost && bench.top->lol,
            format("leaves LOCKED with lol set %.3f us after the kick", us(loop.time() - kicked)));
    c.check(after > before, format("slip count %d, %d before", after, before));
    bool cleared = bench.run_until([&] { return !loop.pins.slip; }, 256);
    c.check(lost && cleared, "slip_clr clears the flag");
    bool relocked = bench.lock();
    c.check(lost && bench.entered(SEARCH, kicked) > 0 && relocked,
            format("SEARCH, then LOCKED again %.1f us after the kick", us(loop.time() - kicked)));
    c.check(!bench.failed, "no FAIL");
}

void drift(const Corner &corner)
{
    Case c("drift");
    Bench bench(corner, 200, 13);
    Loop &loop = bench.loop;
    bench.start();
    bool locked = bench.lock();
    c.check(locked, "LOCKED before the drift");
    bench.run(centring_cycles);

    // +1.5 % of the free-running frequency over ten centring periods
    const double relative = 0.015;
    const uint64_t cycles = 10 * centring_cycles;
    int band = bench.top->band;
    double v_start = loop.vctrl();
    uint64_t slips = loop.slips_set;
    bool stayed = true;
    bench.watch = [&] { stayed = stayed && bench.state == LOCKED && !bench.top->lol; };
    loop.drift(relative, cycles * loop.period());
    bench.run(cycles + 2 * centring_cycles);
    bench.watch = nullptr;

    double f_lock = corner.N * bench.mhz * 1e6;
    double v_wanted = Loop::Vmid + (f_lock - loop.F(band)) / loop.Kvco(band);
    double moved = loop.vctrl() - v_start, wanted = v_wanted - v_start;
    double error = loop.f_now() - f_lock;
    c.check(locked && stayed, format("stays LOCKED with lol low through a %.1f %% drift over %.0f us", 100 * relative,
                                     us(cycles * loop.period())));
    c.check(locked && loop.slips_set == slips, "no slip");
    c.check(bench.top->band == band, format("band %d kept", band));
    c.check(locked && std::abs(moved - wanted) < 0.25 * std::abs(wanted),
            format("vctrl followed by %.1f mV, the model's %.1f mV", 1e3 * moved, 1e3 * wanted));
    c.check(locked && std::abs(error) < loop.h(f_lock) * f_lock,
            format("free-running error %.0f ppm, inside the hold range %.0f ppm", 1e6 * error / f_lock,
                   1e6 * loop.h(f_lock)));
}

void stopped_reference(const Corner &corner)
{
    Case c("stopped_reference");
    Bench bench(corner, 175, 14);
    Loop &loop = bench.loop;
    bench.start();
    bool locked = bench.lock();
    c.check(locked, "LOCKED before the reference stops");
    bench.run(centring_cycles);

    // div2 cycles from the last reference edge to each pin's fall
    uint64_t div_at_edge = loop.div_rises;
    double last_edge = loop.last_ref_edge;
    double inj_fall = -1, lock_fall = -1, inj_time = 0, lock_time = 0;
    bench.watch = [&] {
        if (loop.last_ref_edge != last_edge) {
            last_edge = loop.last_ref_edge;
            div_at_edge = loop.div_rises;
        }
        if (inj_fall < 0 && !bench.top->inj_en) {
            inj_fall = (loop.div_rises - div_at_edge) / 2.0;
            inj_time = loop.time();
        }
        if (lock_fall < 0 && !bench.top->lock) {
            lock_fall = (loop.div_rises - div_at_edge) / 2.0;
            lock_time = loop.time();
        }
    };
    loop.stop_reference();
    bench.run(2000);
    bench.watch = nullptr;
    // the falls must come with the reference and clk_logic already stopped
    auto fall = [](const char *pin, double cycles) {
        return cycles < 0 ? format("%s still high with the reference stopped", pin)
                          : format("%s low %.1f div2 cycles after the last reference edge", pin, cycles);
    };
    c.check(locked && inj_fall >= 0 && inj_fall <= 32 && inj_time > loop.last_ref_edge, fall("inj_en", inj_fall));
    c.check(locked && lock_fall >= 0 && lock_fall <= 32 && lock_time > loop.last_ref_edge, fall("lock", lock_fall));
    c.check(!bench.top->inj_en && !bench.top->lock, "both still low 2000 reference periods later");

    loop.resume_reference();
    double resumed = loop.time();
    bool left = bench.run_until([&] { return bench.state != LOCKED; }, 256);
    bool relocked = left && bench.lock();
    c.check(relocked && bench.entered(SEARCH, resumed) > 0,
            format("SEARCH, then LOCKED again %.1f us after the reference returns", us(loop.time() - resumed)));
    c.check(bench.top->lol && (bench.read(STATUS) & 0x20), "lol set, on its pin and in status");
    c.check(!bench.failed, "no FAIL");
}

void missing_divider(const Corner &corner)
{
    Case c("missing_divider");
    Bench bench(corner, 150, 15);
    bench.loop.stick_divider();
    bench.start();
    bool failed = bench.run_until([&] { return bench.state == FAIL; }, 20000);
    int cause = bench.read(CAUSE) & 7;
    c.check(failed, format("FAIL %.1f us after enable", us(bench.loop.time() - bench.enabled_at)));
    c.check(failed && cause == NO_DIVIDER, format("cause %d (no divider clock is %d)", cause, NO_DIVIDER));
    c.check(failed && bench.top->fail && !bench.top->inj_en && !bench.top->trk_en,
            "fail high, inj_en and trk_en low");
}

void no_bias(const Corner &corner)
{
    Case c("no_bias");
    Bench bench(corner, 150, 16);
    Loop &loop = bench.loop;
    loop.set_bias(false);
    bench.start();
    bool failed = bench.run_until([&] { return bench.state == FAIL; }, bias_timeout_cycles + 4096);
    double waited = loop.time() - bench.enabled_at;
    int cause = bench.read(CAUSE) & 7;
    c.check(failed && cause == NO_BIAS, format("FAIL with cause %d (no bias is %d)", cause, NO_BIAS));
    c.check(failed && waited >= bias_timeout_cycles * loop.period() &&
                waited <= (bias_timeout_cycles + 256) * loop.period(),
            format("after %.1f us in BIAS, the time-out of 65536 clk_logic cycles being %.1f us", us(waited),
                   us(bias_timeout_cycles * loop.period())));
    c.check(failed && !bench.top->inj_en && !bench.top->trk_en, "inj_en and trk_en low");

    // the bias comes good, and a control write retries
    loop.set_bias(true);
    bench.run(64);
    double retried = loop.time();
    bench.write(CONTROL, 0x01);
    bool locked = bench.lock();
    c.check(locked && bench.entered(BIAS, retried) > 0,
            format("a control write retries from BIAS and locks %.1f us later", us(loop.time() - retried)));
}

void registers(const Corner &corner)
{
    Case c("registers");
    Bench bench(corner, 200, 17);
    Loop &loop = bench.loop;
    bench.release();

    // reset values (status: RESET, lock, lol and fail low)
    const int reset_values[8] = {0x00, 200, 16, 16, trim_middle, 0x00, 0x00, 0x00};
    const int masks[8] = {0xff, 0xff, 0xff, 0xff, 0xff, 0xbf, 0xff, 0xff};
    for (int address = 0; address < 8; ++address) {
        int data = bench.read(address);
        c.check((data & masks[address]) == reset_values[address],
                format("register %d reads 0x%02x after reset, 0x%02x expected", address, data & masks[address],
                       reset_values[address]));
    }

    // fields that read back in any state
    auto written = [&](int address, int data, int expect, int pin) {
        bench.write(address, data);
        int got = bench.read(address);
        c.check(got == expect && (pin < 0 || pin == expect),
                format("register %d written 0x%02x reads 0x%02x, 0x%02x expected%s", address, data, got, expect,
                       pin < 0 ? "" : format(", its pin 0x%02x", pin).c_str()));
    };
    written(F_REF, 0x96, 0x96, -1);
    written(F_REF, 0x69, 0x69, -1);
    for (int data : {0x2a, 0x55, 0xff, 0x40}) {
        bench.write(TRIM_CODE, data);
        int got = bench.read(TRIM_CODE);
        c.check(got == data && bench.top->trim == data,
                format("trim written 0x%02x reads 0x%02x, pin 0x%02x", data, got, bench.top->trim));
    }

    // overrides and manual bits, in MANUAL
    bench.write(CONTROL, 0x03);
    bench.run(8);
    c.check(bench.state == MANUAL, format("control 0x03 gives MANUAL (state %d)", bench.state));
    for (int data : {0x0a, 0x15, 0xff}) {
        bench.write(BAND, data);
        bench.write(ICP, data ^ 0x1f);
        int band = bench.read(BAND), icp = bench.read(ICP);
        c.check(band == (data & 0x1f) && bench.top->band == band && icp == ((data ^ 0x1f) & 0x1f) &&
                    bench.top->icp == icp,
                format("band and icp written 0x%02x and 0x%02x read 0x%02x and 0x%02x", data, data ^ 0x1f, band, icp));
    }
    for (int data : {0x3f, 0x5b, 0x27, 0x43}) {
        bench.write(CONTROL, data);
        bench.run(8);
        int got = bench.read(CONTROL);
        bool pins = bench.top->inj_en == ((data >> 2) & 1) && bench.top->trk_en == ((data >> 3) & 1) &&
                    bench.top->preset == ((data >> 4) & 3);
        c.check(got == data && pins, format("control written 0x%02x reads 0x%02x; inj_en %d trk_en %d preset %d", data,
                                            got, bench.top->inj_en, bench.top->trk_en, bench.top->preset));
    }
    bench.write(CONTROL, 0x00);
    bench.run(8);
    c.check(bench.state == RESET, format("control 0x00 gives RESET (state %d)", bench.state));

    // the count in lock, then lol and the slip count cleared by writing 1
    bench.write(F_REF, 200);
    bench.write(TRIM_CODE, trim_middle);
    bench.write(CONTROL, 0x01);
    bool locked = bench.lock();
    bench.run(2 * centring_cycles);
    int count = bench.read(COUNT);
    c.check(locked && count >= 127 && count <= 129, format("count reads %d in LOCKED (2048 is 128)", count));
    loop.kick(2 * pi);
    bool slipped = bench.run_until([&] { return bench.state != LOCKED; }, 256) && bench.lock();
    int status = bench.read(STATUS), slips = bench.read(CAUSE) >> 3;
    c.check(slipped && (status & 0x20) && slips > 0,
            format("after a slip and relock: lol %d, slips %d", (status >> 5) & 1, slips));
    bench.write(STATUS, 0x20);
    status = bench.read(STATUS);
    slips = bench.read(CAUSE) >> 3;
    c.check(slipped && !(status & 0x20) && !bench.top->lol && slips == 0,
            format("status written 0x20: lol %d (pin %d), slips %d", (status >> 5) & 1, bench.top->lol, slips));

    // restart from BIAS
    double restarted = loop.time();
    bench.write(CONTROL, 0x81);
    int control = bench.read(CONTROL);
    bool left = bench.run_until([&] { return bench.state != LOCKED; }, 64);
    c.check(left && bench.entered(BIAS, restarted) > 0 && control == 0x01,
            format("control written 0x81: BIAS entered %d times, control reads 0x%02x", bench.entered(BIAS, restarted),
                   control));
    bool relocked = left && bench.lock();
    c.check(relocked && bench.entered(SEARCH, restarted) > 0,
            format("SEARCH, then LOCKED again %.1f us after the restart", us(loop.time() - restarted)));
}

void no_band(const Corner &corner)
{
    Case c("no_band");
    Bench bench(corner, 200, 18);
    bench.loop.shift(-0.5);
    double nearest = std::abs(bench.loop.count(bench.nearest_band(), Loop::Vmid) - 2048);
    c.check(nearest > 64, format("the ring at half its frequency: the nearest band %.0f counts off", nearest));
    bench.start();
    bool failed = bench.run_until([&] { return bench.state == FAIL; }, 60000);
    int cause = bench.read(CAUSE) & 7;
    c.check(failed && cause == NO_BAND, format("FAIL with cause %d (no band is %d)", cause, NO_BAND));
    c.check(failed && !bench.top->inj_en && !bench.tracked, "inj_en low, the pump never enabled");
}

void kvco_range(const Corner &corner)
{
    Case c("kvco_out_of_range");
    Bench bench(corner, 200, 19);
    bench.loop.Kvco_scale = 0.1;
    double P = bench.loop.dN(bench.nearest_band()) * bench.mhz;
    c.check(P < 5501 || P > 49728, format("Kvco at a tenth: dN f_ref %.0f, outside 5501-49728", P));
    bench.start();
    bool failed = bench.run_until([&] { return bench.state == FAIL; }, 60000);
    int cause = bench.read(CAUSE) & 7;
    c.check(failed && cause == KVCO_RANGE, format("FAIL with cause %d (Kvco out of range is %d)", cause, KVCO_RANGE));
    c.check(failed && !bench.top->inj_en && !bench.tracked, "inj_en low, the pump never enabled");
}

// the detector's zero half an output period from where the sampler balances: the trim's 256 codes
// at tt span less than an output period, so no code balances the sampler and the search ends at an end
void alignment_out_of_reach(const Corner &corner)
{
    Case c("alignment_out_of_reach");
    Corner placed = transistor_placed(corner);
    double T_out = 1 / (corner.N * 200e6);
    placed.detector_zero = placed.sampler_free_offset.value_or(0.0) - T_out / 2;
    double span = 255 * corner.trim_step;
    c.check(span < T_out, format("the trim spans %.1f ps, under the %.1f ps output period", 1e12 * span, 1e12 * T_out));
    Bench bench(placed, 200, 20);
    bench.start();
    bool failed = bench.run_until([&] { return bench.state == FAIL; }, 250000);
    int cause = bench.read(CAUSE) & 7, trim = bench.top->trim;
    c.check(failed && bench.entered(ALIGN) > 0 && bench.entered(INJECT) == 0,
            format("FAIL from ALIGN %.1f us after enable, INJECT never entered", us(bench.loop.time() - bench.enabled_at)));
    c.check(failed && cause == ALIGN_RANGE, format("cause %d (alignment out of reach is %d)", cause, ALIGN_RANGE));
    c.check(failed && (trim == 0 || trim == 255), format("the search ended at trim %d", trim));
    c.check(failed && !bench.top->inj_en && !bench.top->trk_en, "inj_en and trk_en low");
}

} // namespace

int main(int argc, char **argv)
{
    std::vector<Corner> corners;
    try {
        for (int k = 1; k < argc; ++k)
            corners.push_back(read_corner(argv[k]));
    } catch (const std::exception &error) {
        std::fprintf(stderr, "logic_tb: %s\n", error.what());
        return 2;
    }
    if (corners.empty()) {
        std::fprintf(stderr, "usage: logic_tb model_<corner>.txt...\n");
        return 2;
    }
    auto find = [&](const char *name) -> const Corner * {
        for (auto &corner : corners)
            if (corner.name == name)
                return &corner;
        return nullptr;
    };
    if (!find("tt") || !find("slow") || !find("fast")) {
        std::fprintf(stderr, "logic_tb: the parameter sets of tt, slow and fast are all needed\n");
        return 2;
    }
    const Corner &tt = *find("tt"), &slow = *find("slow"), &fast = *find("fast");

    try {
        uint64_t seed = 1;
        std::map<const Corner *, uint64_t> seed_at_200;
        for (auto &corner : corners)
            for (int mhz : {150, 175, 200}) {
                if (mhz == 200)
                    seed_at_200[&corner] = seed;
                cold_start(corner, format("cold_start_%s_%d", corner.name.c_str(), mhz), mhz, seed++,
                           &corner == &tt && mhz == 200);
            }
        loss_of_lock(tt);
        slip(slow);
        drift(fast);
        stopped_reference(tt);
        missing_divider(slow);
        no_bias(fast);
        registers(tt);
        no_band(tt);
        kvco_range(slow);
        alignment_out_of_reach(tt);

        // cold starts with the transistors' placement, each on its corner's 200 MHz seed so that only
        // the placement differs
        int failures_before = totals.failures;
        std::vector<std::pair<std::string, double>> inject_offsets;
        for (const Corner *corner : {&tt, &slow, &fast})
            inject_offsets.push_back(
                {corner->name, cold_start(transistor_placed(*corner),
                                          format("cold_start_%s_transistor_zero", corner->name.c_str()), 200,
                                          seed_at_200[corner], false)});
        std::printf("measured_zero_failures = %d\n", totals.failures - failures_before);
        for (auto &[corner, offset] : inject_offsets)
            if (std::isfinite(offset))
                std::printf("inject_offset_%s_ps = %.2f\n", corner.c_str(), 1e12 * offset);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "logic_tb: %s\n", error.what());
        return 2;
    }

    std::printf("cases = %d\nchecks = %d\nfailures = %d\n", totals.cases, totals.checks, totals.failures);
    std::printf("logic bench: %s\n", totals.failures ? "FAIL" : "PASS");
    return totals.failures ? 1 : 0;
}
