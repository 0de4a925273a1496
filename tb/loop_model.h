#pragma once

#include <cstdint>
#include <limits>
#include <map>
#include <optional>
#include <queue>
#include <string>
#include <vector>

// one operating point of a parameter set (SI units)
struct Point {
    double f_out, f_ref, vctrl, Kvco, h, Icp, d0, clks_offset;
    int band;
};

// the detector's zero and the sampler's clock against the injection's null, as the lock bench found them
struct Placement {
    double detector_zero = 0.0, sampler_offset = 0.0, sampler_free_offset = 0.0, trim_step = 0.0;
};

// the reference delay's middle trim code, the logic's reset trim
constexpr int trim_middle = 128;

// one corner's parameter set, as make model measured it
struct Corner {
    std::string name;
    int N;
    double R, C1, C2, t_reset, trim_step;
    std::map<int, double> icp_measured;
    std::vector<Point> points;

    // loop.py's trim rule: the nominal filter and the crossover it aims at
    double trim_R, trim_C1, trim_C2, trim_target;
    double count_gain, kvco_span;

    Placement transistors;

    // the model's placement: the zero on the null and the points' clks_offset, unless a case sets them
    double detector_zero = 0.0;
    std::optional<double> sampler_offset, sampler_free_offset;
};

Corner read_corner(const std::string &path);
double nominal_icp(int code);
int trim_code(double dN, double f_ref, const Corner &corner);

// codes from the logic
struct Codes {
    int band = 16, icp = 16, trim = trim_middle, preset = 2;
    bool trk_en = false, inj_en = false, div_rst_n = false, slip_clr = false;
};

// inputs of the logic
struct Pins {
    bool clk_ref = false, div = false, early = false, slip = false;
    bool vwin_hi = false, vwin_lo = false, vbg_ok = false;
    bool operator==(const Pins &other) const
    {
        return clk_ref == other.clk_ref && div == other.div && early == other.early && slip == other.slip &&
               vwin_hi == other.vwin_hi && vwin_lo == other.vwin_lo && vbg_ok == other.vbg_ok;
    }
};

// the analog loop around the logic
class Loop {
public:
    static constexpr double Vmid = 1.1;
    static constexpr double preset_step = 0.25;
    static constexpr double vwin_high = 1.5, vwin_low = 0.7;
    static constexpr double v_floor = 0.2, v_ceiling = 2.3;      // pump's output compliance
    static constexpr double divider_delay = 400e-12;
    static constexpr double sampler_delay = 200e-12;
    static constexpr double never = std::numeric_limits<double>::infinity();

    Loop(const Corner &corner, double f_ref, uint64_t seed);

    void apply(const Codes &codes);
    void advance();

    // the ring's free-running frequency and its parts
    double F(int band) const;
    double Kvco(int band) const;
    double f(int band, double v) const;
    double h(double f_ring) const;
    double Icp(int code) const;

    // what the logic should find, faults included
    double count(int band, double v) const;
    double dN(int band) const;
    double balance_code() const;

    double time() const { return t; }
    double vctrl() const { return v2; }
    double f_now() const { return f(codes.band, v2); }
    double period() const { return T; }

    // faults
    void stop_reference();
    void resume_reference();
    void set_bias(bool good);
    void stick_divider() { divider_stuck = true; }
    void kick(double dphi);
    void shift(double relative);
    void drift(double relative, double duration);
    double Kvco_scale = 1.0;

    Pins pins;
    double theta = 0.0;         // read at the last pulse
    uint64_t ref_edges = 0, div_rises = 0, slips_set = 0;
    double last_ref_edge = 0.0;

private:
    enum Kind { REF_RISE, REF_FALL, REF_D, PFD_RESET, SLIP_CHECK, EARLY, DIV_EDGE, BIAS };
    struct Event {
        double t;
        Kind kind;
        uint64_t tag;
        bool operator>(const Event &other) const { return t > other.t; }
    };

    void schedule(double at, Kind kind, uint64_t tag = 0) { events.push({at, kind, tag}); }
    void handle(const Event &event);
    void propagate(double dt);
    double phase_after(double dt, double *v2_at) const;
    double pump_current() const;
    double crossing_time() const;
    void cross();
    void pulse();
    void detector(bool up_edge, bool dn_edge);
    double offset_scale() const;
    double sampler_offset(double f_ring) const;
    double interpolate(double f_ring, const std::vector<double> &values) const;

    const Corner &corner;
    double f_ref, T, T_out;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events;

    Codes codes;
    double t = 0.0;
    double phi;                 // ring phase, rad
    double v1 = Vmid, v2 = Vmid;
    double I = 0.0;

    // per band and per code, and the points' figures over f
    double F_base[32], relative_gain[32], Icp_code[32];
    std::vector<double> point_f, point_h, point_d0, point_offset;

    bool divider_running = false, divider_stuck = false;
    double next_toggle = 0.0;   // ring phase of the divider's next toggle
    bool toggle_rises = true;
    uint64_t divider_generation = 0;

    bool up = false, dn = false, resetting = false;
    uint64_t detector_generation = 0;

    double reference_phase;
    uint64_t reference_generation = 0, ref_index = 0;

    static constexpr double bias_time = 1e-6;
    bool bias_up = false, bias_good = true;

    double offset = 1.0, drift_rate = 0.0, drift_start = 0.0, drift_end = 0.0;
};
