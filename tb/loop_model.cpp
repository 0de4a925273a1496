#include "loop_model.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <random>
#include <stdexcept>

namespace {

constexpr double pi = 3.14159265358979323846;

std::map<std::string, std::string> read_pairs(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("can't read " + path);
    std::map<std::string, std::string> pairs;
    std::string line;
    while (std::getline(file, line)) {
        auto equals = line.find(" = ");
        if (line.empty() || line[0] == '#')
            continue;
        if (equals == std::string::npos)
            throw std::runtime_error(path + ": not a key = value line: " + line);
        pairs[line.substr(0, equals)] = line.substr(equals + 3);
    }
    return pairs;
}

double number(const std::map<std::string, std::string> &pairs, const std::string &key)
{
    auto found = pairs.find(key);
    if (found == pairs.end())
        throw std::runtime_error("parameter set without " + key);
    size_t used = 0;
    double value = std::stod(found->second, &used);
    if (used != found->second.size() || !std::isfinite(value))
        throw std::runtime_error("parameter " + key + " is not a number: " + found->second);
    return value;
}

// straight lines between the points; beyond the ends the end slope, or the end value when held
double piecewise(const std::vector<double> &x, const std::vector<double> &y, double at, bool extend)
{
    if (x.size() == 1)
        return y[0];
    if (!extend && at <= x.front())
        return y.front();
    if (!extend && at >= x.back())
        return y.back();
    size_t k = 1;
    while (k + 1 < x.size() && at > x[k])
        ++k;
    return y[k - 1] + (y[k] - y[k - 1]) * (at - x[k - 1]) / (x[k] - x[k - 1]);
}

// R, C1 and C2 over dt with the pump's current I: loop.py's filter_cycle with I added
// (C1 v1 + C2 v2 grows by I dt, v2 - v1 relaxes to I tau/C2 with tau = R C1 C2/(C1 + C2))
void filter(double dt, double I, double R, double C1, double C2, double &v1, double &v2, double &area)
{
    double C = C1 + C2;
    double tau = R * C1 * C2 / C;
    double mean = (C1 * v1 + C2 * v2) / C;
    double diff = v2 - v1;
    double settled = I * tau / C2;
    double decay = std::exp(-dt / tau);
    area = mean * dt + I * dt * dt / (2 * C) + C1 / C * (settled * dt + (diff - settled) * tau * (1 - decay));
    mean += I * dt / C;
    diff = settled + (diff - settled) * decay;
    v1 = mean - C2 / C * diff;
    v2 = mean + C1 / C * diff;
}

} // namespace

Corner read_corner(const std::string &path)
{
    auto pairs = read_pairs(path);
    Corner corner;
    corner.name = pairs.count("corner") ? pairs["corner"] : path;
    corner.N = int(number(pairs, "n"));
    corner.R = number(pairs, "r_ohm");
    corner.C1 = number(pairs, "c1_f");
    corner.C2 = number(pairs, "c2_f");
    corner.t_reset = number(pairs, "pfd_reset_s");
    corner.trim_step = number(pairs, "trim_step_s");
    corner.trim_R = number(pairs, "nominal.r_ohm");
    corner.trim_C1 = number(pairs, "nominal.c1_f");
    corner.trim_C2 = number(pairs, "nominal.c2_f");
    corner.trim_target = number(pairs, "nominal.target_hz");
    corner.count_gain = number(pairs, "nominal.count_gain");
    corner.kvco_span = number(pairs, "nominal.kvco_span_v");
    corner.transistors.detector_zero = number(pairs, "transistors.detector_zero_s");
    corner.transistors.sampler_offset = number(pairs, "transistors.sampler_offset_s");
    corner.transistors.sampler_free_offset = number(pairs, "transistors.sampler_free_offset_s");
    corner.transistors.trim_step = number(pairs, "transistors.trim_step_s");

    const std::string icp = "icp_vmid_a.";
    for (auto &[key, text] : pairs)
        if (key.compare(0, icp.size(), icp) == 0)
            corner.icp_measured[std::stoi(key.substr(icp.size()))] = number(pairs, key);

    for (int k = 0; pairs.count("points." + std::to_string(k) + ".f_out_hz"); ++k) {
        auto field = [&](const char *name) { return number(pairs, "points." + std::to_string(k) + "." + name); };
        corner.points.push_back({field("f_out_hz"), field("f_ref_hz"), field("vctrl_v"), field("kvco_hz_per_v"),
                                 field("h"), field("icp_a"), field("pump_offset_s"), field("clks_offset_s"),
                                 int(field("band"))});
    }
    if (corner.points.empty() || corner.icp_measured.empty())
        throw std::runtime_error(path + ": parameter set without points or pump currents");
    std::sort(corner.points.begin(), corner.points.end(),
              [](const Point &a, const Point &b) { return a.f_out < b.f_out; });
    for (size_t k = 1; k < corner.points.size(); ++k)
        if (corner.points[k].band <= corner.points[k - 1].band)
            throw std::runtime_error(path + ": points' bands do not rise with f");
    return corner;
}

double nominal_icp(int code)
{
    static const double ie_units[4] = {7, 11, 17, 27};
    double ie = 1.25e-6 * ie_units[(code >> 3) & 3];
    return 2 * ie * (14 + (code & 7)) / 13;
}

int trim_code(double dN, double f_ref, const Corner &corner)
{
    if (!(dN > 0) || !(f_ref > 0))
        throw std::runtime_error("trim_code needs a positive count difference and f_ref");
    double Kvco = 2 * pi * dN * f_ref / (corner.count_gain * corner.kvco_span);
    double w = 2 * pi * corner.trim_target;
    std::complex<double> s(0, w);
    auto series = corner.trim_R + 1.0 / (s * corner.trim_C1);
    auto Z = series / (1.0 + s * corner.trim_C2 * series);
    double wanted = 2 * pi * corner.N * w / (Kvco * std::abs(Z));
    int best = 0;
    for (int code = 1; code < 32; ++code)
        if (std::abs(std::log(nominal_icp(code) / wanted)) < std::abs(std::log(nominal_icp(best) / wanted)))
            best = code;
    return best;
}

Loop::Loop(const Corner &corner, double f_ref, uint64_t seed)
    : corner(corner), f_ref(f_ref), T(1 / f_ref), T_out(1 / (f_ref * corner.N))
{
    // F(b) at Vmid from each point's f - Kvco (v - Vmid); the set holds three points only, so
    // log F runs straight between them and on with the end slopes, and Kvco scales with F
    std::vector<double> bands, log_F, gains;
    for (auto &point : corner.points) {
        double F_point = point.f_out - point.Kvco * (point.vctrl - Vmid);
        bands.push_back(point.band);
        log_F.push_back(std::log(F_point));
        gains.push_back(point.Kvco / F_point);
        point_f.push_back(point.f_out);
        point_h.push_back(point.h);
        point_d0.push_back(point.d0);
        point_offset.push_back(point.clks_offset);
    }
    for (int band = 0; band < 32; ++band) {
        F_base[band] = std::exp(piecewise(bands, log_F, band, true));
        relative_gain[band] = piecewise(bands, gains, band, false);
    }

    // the pump's law at the corner: the measured codes against nominal_icp, in between by line
    std::vector<double> measured_codes, ratios;
    for (auto &[code, current] : corner.icp_measured) {
        measured_codes.push_back(code);
        ratios.push_back(current / nominal_icp(code));
    }
    for (int code = 0; code < 32; ++code)
        Icp_code[code] = nominal_icp(code) * piecewise(measured_codes, ratios, code, false);

    std::mt19937_64 random(seed);
    std::uniform_real_distribution<double> unit(0.0, 1.0);
    phi = 2 * pi * unit(random);
    reference_phase = unit(random);

    schedule(reference_phase * T, REF_RISE, reference_generation);
    schedule(bias_time, BIAS);
    pins.vwin_hi = v2 > vwin_high;
    pins.vwin_lo = v2 < vwin_low;
}

double Loop::F(int band) const { return offset_scale() * F_base[band & 31]; }

double Loop::Kvco(int band) const { return Kvco_scale * relative_gain[band & 31] * F(band); }

double Loop::f(int band, double v) const { return F(band) + Kvco(band) * (v - Vmid); }

double Loop::interpolate(double f_ring, const std::vector<double> &values) const
{
    return piecewise(point_f, values, f_ring, false);
}

double Loop::h(double f_ring) const { return interpolate(f_ring, point_h); }

double Loop::Icp(int code) const { return Icp_code[code & 31]; }

double Loop::count(int band, double v) const { return corner.count_gain * f(band, v) / f_ref; }

double Loop::dN(int band) const
{
    return count(band, Vmid + corner.kvco_span / 2) - count(band, Vmid - corner.kvco_span / 2);
}

// the trim where the sampler's bit balances in lock: theta read at the pulse is -w0 offset, and the
// pump's zero puts theta after the pulse at w0 (d + d0 - z), d = -(code - trim_middle) trim_step, z the
// detector's zero
double Loop::balance_code() const
{
    double f_lock = corner.N * f_ref;
    double w0 = 2 * pi * f_lock;
    double a = 2 * pi * corner.N * h(f_lock);
    double offset = sampler_offset(f_lock);
    double d0 = interpolate(f_lock, point_d0);
    double z = corner.detector_zero;
    return trim_middle + (offset - a * std::sin(w0 * offset) / w0 + d0 - z) / corner.trim_step;
}

double Loop::sampler_offset(double f_ring) const
{
    return corner.sampler_offset.value_or(interpolate(f_ring, point_offset));
}

// a drift is taken as constant over each event's interval, which is shorter than a reference period
double Loop::offset_scale() const
{
    double drifted = std::clamp(t, drift_start, drift_end) - drift_start;
    return offset * (1 + drift_rate * drifted);
}

void Loop::apply(const Codes &next)
{
    if (next.preset != 0) {
        v1 = v2 = Vmid + preset_step * (next.preset - 2);
    }

    if (!next.div_rst_n && divider_running) {
        divider_running = false;
        pins.div = false;
        ++divider_generation;
    }
    if (next.div_rst_n && !codes.div_rst_n && !divider_stuck) {
        // the divider counts the ring's crossings half a cycle after the pulse, so its edge carries
        // theta after the pulse as loop.py's detector does; div rises at the 8th
        divider_running = true;
        next_toggle = 2 * pi * (std::ceil((phi - pi) / (2 * pi)) + 7) + pi;
        toggle_rises = true;
    }

    codes = next;
    if (codes.slip_clr)
        pins.slip = false;
    I = pump_current();
}

// the ring's phase after dt at the present pump current; v2_at gets vctrl there
double Loop::phase_after(double dt, double *v2_at) const
{
    double u1 = v1, u2 = v2, area;
    if (codes.preset != 0)
        area = u2 * dt;
    else
        filter(dt, I, corner.R, corner.C1, corner.C2, u1, u2, area);
    if (v2_at)
        *v2_at = u2;
    return phi + 2 * pi * (F(codes.band) * dt + Kvco(codes.band) * (area - Vmid * dt));
}

void Loop::propagate(double dt)
{
    if (dt <= 0)
        return;
    phi = phase_after(dt, nullptr);
    if (codes.preset == 0) {
        double area;
        filter(dt, I, corner.R, corner.C1, corner.C2, v1, v2, area);
        v2 = std::clamp(v2, v_floor, v_ceiling);
    }
    t += dt;
}

double Loop::pump_current() const
{
    if (codes.preset != 0 || !codes.trk_en)
        return 0.0;
    double current = Icp(codes.icp) * (int(up) - int(dn));

    // the pump's offset d0 is its up/down mismatch while both are on for the detector's reset
    if (up && dn)
        current += Icp(codes.icp) * interpolate(f_now(), point_d0) / corner.t_reset;

    if ((v2 >= v_ceiling && current > 0) || (v2 <= v_floor && current < 0))
        return 0.0;
    return current;
}

// Newton's method on the ring's phase: the pump's current holds until the next event
double Loop::crossing_time() const
{
    if (!divider_running)
        return never;
    double x = (next_toggle - phi) / (2 * pi * f_now());
    if (x <= 0)
        return 0.0;
    for (int k = 0; k < 20; ++k) {
        double v_at;
        double error = phase_after(x, &v_at) - next_toggle;
        double step = error / (2 * pi * f(codes.band, v_at));
        x -= step;
        if (std::abs(step) < 1e-17)
            break;
    }
    return std::max(x, 0.0);
}

void Loop::cross()
{
    schedule(t + divider_delay, DIV_EDGE, divider_generation * 2 + (toggle_rises ? 1 : 0));
    toggle_rises = !toggle_rises;
    next_toggle += 2 * pi * corner.N / 2;
}

// the injection at the pulse and the sampler's bit, theta read just before the pulse
void Loop::pulse()
{
    theta = std::remainder(phi, 2 * pi);
    double f_ring = f_now();
    // the free-running ring crosses elsewhere against the clock than the injected one
    double offset = !codes.inj_en && corner.sampler_free_offset ? *corner.sampler_free_offset : sampler_offset(f_ring);
    bool early = std::sin(theta + 2 * pi * f_ring * offset) > 0;
    schedule(t + sampler_delay, EARLY, early ? 1 : 0);

    if (codes.inj_en)
        phi -= 2 * pi * corner.N * h(f_ring) * std::sin(theta);
}

void Loop::detector(bool up_edge, bool dn_edge)
{
    if (resetting)
        return;
    bool was_up = up, was_dn = dn;
    up = up || up_edge;
    dn = dn || dn_edge;
    if (up == was_up && dn == was_dn)
        return;
    ++detector_generation;
    if (up && dn) {
        resetting = true;
        schedule(t + corner.t_reset, PFD_RESET);
    } else {
        schedule(t + T_out / 4, SLIP_CHECK, detector_generation);
    }
}

void Loop::handle(const Event &event)
{
    switch (event.kind) {
    case REF_RISE:
        if (event.tag != reference_generation)
            break;
        pins.clk_ref = true;
        ++ref_edges;
        last_ref_edge = t;
        schedule(t + T / 2, REF_FALL);
        // the nominal delay matches the divider's path, so that the detector's zero falls where
        // theta after the pulse is zero at the middle code (loop.py's d = 0). A corner's detector_zero
        // delays the reference further, as the transistors do.
        schedule(t + divider_delay + T_out / 2 + (codes.trim - trim_middle) * corner.trim_step + corner.detector_zero, REF_D);
        pulse();
        ++ref_index;
        schedule((ref_index + reference_phase) * T, REF_RISE, reference_generation);
        break;
    case REF_FALL:
        pins.clk_ref = false;
        last_ref_edge = t;
        break;
    case REF_D:
        detector(true, false);
        break;
    case PFD_RESET:
        up = dn = resetting = false;
        ++detector_generation;
        break;
    case SLIP_CHECK:
        if (event.tag == detector_generation && up != dn && !codes.slip_clr) {
            slips_set += pins.slip ? 0 : 1;
            pins.slip = true;
        }
        break;
    case EARLY:
        pins.early = event.tag != 0;
        break;
    case DIV_EDGE:
        if (event.tag / 2 != divider_generation)
            break;
        pins.div = event.tag % 2;
        if (pins.div) {
            ++div_rises;
            detector(false, true);
        }
        break;
    case BIAS:
        bias_up = true;
        pins.vbg_ok = bias_good;
        break;
    }
}

void Loop::advance()
{
    double x = crossing_time();
    if (events.empty() && x == never) {
        propagate(T);
    } else if (events.empty() || t + x < events.top().t) {
        propagate(x);
        cross();
    } else {
        Event event = events.top();
        events.pop();
        propagate(event.t - t);
        handle(event);
    }

    // a pulse or a kick can carry the ring past the divider's next crossing
    while (divider_running && phi >= next_toggle)
        cross();

    I = pump_current();
    pins.vwin_hi = v2 > vwin_high;
    pins.vwin_lo = v2 < vwin_low;
}

void Loop::stop_reference() { ++reference_generation; }

void Loop::resume_reference()
{
    ++reference_generation;
    ref_index = uint64_t(std::ceil(t / T - reference_phase));
    schedule((ref_index + reference_phase) * T, REF_RISE, reference_generation);
}

void Loop::set_bias(bool good)
{
    bias_good = good;
    if (bias_up)
        pins.vbg_ok = good;
}

void Loop::kick(double dphi) { phi += dphi; }

void Loop::shift(double relative) { offset *= 1 + relative; }

void Loop::drift(double relative, double duration)
{
    offset = offset_scale();
    drift_start = t;
    drift_end = t + duration;
    drift_rate = relative / duration;
}
