#include "blocks.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "command.hpp"
#include "fb_edge.hpp"
#include "vco.hpp"

namespace grain {

namespace {

const double pi = 3.14159265358979323846;

std::string format_number(double value, int digits = 7) {
    char text[32];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

std::string brief(double value) { return format_number(value, 3); }

// crossings of v at level in [from, to]
std::vector<double> crossings_in(const std::vector<double>& t, const std::vector<double>& v, double level,
                                 Edge edge, double from, double to) {
    std::vector<double> inside;
    for (double x : crossings(t, v, level, edge))
        if (x >= from && x <= to) inside.push_back(x);
    return inside;
}

double only_edge(const std::vector<double>& t, const std::vector<double>& v, double level, double from,
                 double to, const std::string& name) {
    auto edges = crossings_in(t, v, level, Edge::rise, from, to);
    if (edges.size() != 1)
        throw std::runtime_error(std::to_string(edges.size()) + " rising edges of " + name + " in the cycle at " +
                                 format_number(from) + " s, one expected");
    return edges.front();
}

double only_width(const std::vector<double>& t, const std::vector<double>& v, double level, double from,
                  double to, const std::string& name) {
    double rise = only_edge(t, v, level, from, to, name);
    auto falls = crossings_in(t, v, level, Edge::fall, rise, to);
    if (falls.empty()) throw std::runtime_error(name + " pulse at " + format_number(rise) + " s does not end in its cycle");
    return falls.front() - rise;
}

// last entry of a sorted list before x
double last_before(const std::vector<double>& sorted, double x, const std::string& what) {
    auto next = std::lower_bound(sorted.begin(), sorted.end(), x);
    if (next == sorted.begin()) throw std::runtime_error("no " + what + " ahead of " + format_number(x) + " s");
    return *(next - 1);
}

}  // namespace

// FILTER

std::complex<double> filter_admittance(const FilterFit& fit, double frequency) {
    const std::complex<double> jw(0, 2 * pi * frequency);
    return jw * fit.c2 + jw * fit.c1 / (1.0 + jw * fit.r * fit.c1);
}

FilterFit fit_filter(const std::vector<double>& frequency, const std::vector<std::complex<double>>& admittance) {
    if (frequency.size() != admittance.size()) throw std::runtime_error("frequency and admittance lengths differ");
    if (frequency.size() < 3) throw std::runtime_error("a filter fit needs three frequencies or more");

    // Y (1 + jw a) = jw b - w^2 c with a = R C1, b = C1 + C2, c = R C1 C2: linear in a, b and c,
    // each row weighted by 1 / |Y|
    std::vector<std::array<double, 3>> rows;
    std::vector<double> rhs;
    for (size_t k = 0; k < frequency.size(); ++k) {
        const double w = 2 * pi * frequency[k];
        const std::complex<double> y = admittance[k];
        const double weight = 1 / std::abs(y);
        if (!std::isfinite(weight) || !(frequency[k] > 0)) throw std::runtime_error("filter data holds a zero or a bad point");
        const std::complex<double> ca = std::complex<double>(0, -w) * y * weight;
        const std::complex<double> cb = std::complex<double>(0, w) * weight;
        const std::complex<double> cc = -w * w * weight;
        rows.push_back({ca.real(), cb.real(), cc.real()});
        rhs.push_back(y.real() * weight);
        rows.push_back({ca.imag(), cb.imag(), cc.imag()});
        rhs.push_back(y.imag() * weight);
    }

    // normal equations on columns scaled to unit norm
    std::array<double, 3> scale{};
    for (const auto& row : rows)
        for (int j = 0; j < 3; ++j) scale[j] += row[j] * row[j];
    for (auto& s : scale) {
        if (!(s > 0)) throw std::runtime_error("filter fit column is empty");
        s = std::sqrt(s);
    }
    double m[3][4] = {};
    for (size_t k = 0; k < rows.size(); ++k)
        for (int i = 0; i < 3; ++i) {
            for (int j = 0; j < 3; ++j) m[i][j] += rows[k][i] / scale[i] * rows[k][j] / scale[j];
            m[i][3] += rows[k][i] / scale[i] * rhs[k];
        }
    for (int col = 0; col < 3; ++col) {
        int pivot = col;
        for (int i = col + 1; i < 3; ++i)
            if (std::fabs(m[i][col]) > std::fabs(m[pivot][col])) pivot = i;
        if (!(std::fabs(m[pivot][col]) > 1e-14)) throw std::runtime_error("filter fit is singular");
        for (int j = 0; j < 4; ++j) std::swap(m[col][j], m[pivot][j]);
        for (int i = 0; i < 3; ++i) {
            if (i == col) continue;
            double factor = m[i][col] / m[col][col];
            for (int j = col; j < 4; ++j) m[i][j] -= factor * m[col][j];
        }
    }
    const double a = m[0][3] / m[0][0] / scale[0];
    const double b = m[1][3] / m[1][1] / scale[1];
    const double c = m[2][3] / m[2][2] / scale[2];

    FilterFit fit;
    fit.c2 = c / a;
    fit.c1 = b - fit.c2;
    fit.r = a / fit.c1;
    if (!(fit.r > 0 && fit.c1 > 0 && fit.c2 > 0) || !std::isfinite(fit.r))
        throw std::runtime_error("filter fit gives an element that is not positive");
    return fit;
}

double worst_fit_error(const FilterFit& fit, const std::vector<double>& frequency,
                       const std::vector<std::complex<double>>& admittance) {
    if (frequency.empty() || frequency.size() != admittance.size()) throw std::runtime_error("no points to check the fit on");
    double worst = 0;
    for (size_t k = 0; k < frequency.size(); ++k)
        worst = std::max(worst, std::abs(filter_admittance(fit, frequency[k]) / admittance[k] - 1.0));
    if (!std::isfinite(worst)) throw std::runtime_error("filter fit error is not finite");
    return worst;
}

FilterRun fit_filter_run(const Table& ac) {
    const double limit = 0.01;
    std::vector<double> fit_f, check_f;
    std::vector<std::complex<double>> fit_y, check_y;
    for (size_t k = 0; k < ac.rows(); ++k) {
        std::complex<double> y(ac.col("y_real")[k], ac.col("y_imag")[k]);
        (k % 2 ? check_f : fit_f).push_back(ac.col("frequency")[k]);
        (k % 2 ? check_y : fit_y).push_back(y);
    }
    FilterRun run;
    run.fit = fit_filter(fit_f, fit_y);
    run.error = worst_fit_error(run.fit, check_f, check_y);
    if (run.error > limit)
        throw std::runtime_error("filter fit misses the AC run by " + format_number(100 * run.error) + "%");
    run.fitted = fit_f.size();
    run.checked = check_f.size();
    run.from_hz = fit_f.front();
    run.to_hz = fit_f.back();
    return run;
}

// THEVENIN SOURCE

Thevenin thevenin(double v1, double i1, double v2, double i2) {
    if (!(std::fabs(v2 - v1) > 0)) throw std::runtime_error("Thevenin source needs two different voltages");
    // i = (Vth - v) / Rth
    double r = -(v2 - v1) / (i2 - i1);
    if (!(r > 0) || !std::isfinite(r)) throw std::runtime_error("Thevenin resistance is not positive");
    return {v1 + i1 * r, r};
}

// CHARGE PACKETS

std::vector<PlannedCycle> read_packet_plan(const std::string& path) {
    Table table = read_table(path);
    std::vector<PlannedCycle> plan;
    for (size_t k = 0; k < table.rows(); ++k) {
        double kind = table.col("kind")[k];
        if (kind != 0 && kind != 1 && kind != 2 && kind != 3 && kind != 4) throw std::runtime_error(path + ": unknown cycle kind");
        plan.push_back({table.col("edge")[k], table.col("offset")[k], static_cast<CycleKind>(static_cast<int>(kind))});
    }
    for (size_t k = 1; k < plan.size(); ++k)
        if (!(plan[k].edge > plan[k - 1].edge)) throw std::runtime_error(path + ": edges out of order");
    return plan;
}

PacketRun measure_packets(const PacketTraces& traces, double level, const std::vector<PlannedCycle>& plan,
                          double before, double after) {
    const auto& t = traces.t;
    int quiet = 0, repeats = 0;
    PacketRun run{};
    for (const auto& cycle : plan) {
        if (cycle.kind != CycleKind::quiet) continue;
        run.quiescent_current = average(t, traces.current, cycle.edge - before, cycle.edge + after);
        ++quiet;
    }
    if (quiet != 1) throw std::runtime_error("the packet plan needs exactly one quiet cycle");

    const PlannedCycle* previous = nullptr;
    for (const auto& cycle : plan) {
        const PlannedCycle* last = previous;
        previous = &cycle;
        if (cycle.kind != CycleKind::packet && cycle.kind != CycleKind::repeat && cycle.kind != CycleKind::train) continue;
        const double from = cycle.edge - before, to = cycle.edge + after;
        Packet packet;
        packet.source_offset = cycle.source_offset;
        packet.offset = only_edge(t, traces.fb, level, from, to, "fb") - only_edge(t, traces.ref, level, from, to, "ref");
        packet.up_width = only_width(t, traces.up, level, from, to, "UP");
        packet.dn_width = only_width(t, traces.dn, level, from, to, "DN");
        packet.charge = (average(t, traces.current, from, to) - run.quiescent_current) * (to - from);
        if (cycle.kind == CycleKind::train) {
            if (last && last->kind == CycleKind::train) {
                double period = cycle.edge - last->edge;
                if (run.train_period == 0) run.train_period = period;
                if (std::fabs(period - run.train_period) > 1e-6 * run.train_period)
                    throw std::runtime_error("the packet trains do not run on one period");
                run.trains.back().push_back(packet);
            } else {
                run.trains.push_back({packet});
            }
        } else if (cycle.kind == CycleKind::repeat) {
            run.repeat = packet;
            ++repeats;
        } else {
            run.packets.push_back(packet);
        }
    }
    if (repeats != 1) throw std::runtime_error("the packet plan needs exactly one repeated cycle");
    if (run.packets.empty()) throw std::runtime_error("the packet plan holds no packet");
    return run;
}

const Packet& packet_at(const PacketRun& run, double source_offset) {
    for (const auto& packet : run.packets)
        if (std::fabs(packet.source_offset - source_offset) < 1e-12) return packet;
    throw std::runtime_error("no packet at a source offset of " + format_number(source_offset) + " s");
}

double width_gain(const Packet& packet) {
    if (!(std::fabs(packet.offset) > 1e-13)) throw std::runtime_error("width gain needs a packet off zero");
    return (packet.up_width - packet.dn_width) / packet.offset;
}

PumpMemory pump_memory(const std::vector<std::vector<Packet>>& trains, double period) {
    if (trains.empty()) throw std::runtime_error("no packet train for the pump's memory");
    if (!(period > 0)) throw std::runtime_error("the packet trains have no period");
    // shortfall of each later packet on its train's first, and its shape for a given a
    std::vector<double> shortfall;
    std::vector<int> position;
    for (const auto& train : trains) {
        if (train.size() < 3) throw std::runtime_error("a packet train needs three packets or more");
        const double first = train.front().charge;
        if (!(std::fabs(first) > 0)) throw std::runtime_error("a packet train starts with no charge");
        for (size_t k = 1; k < train.size(); ++k) {
            shortfall.push_back(1 - train[k].charge / first);
            position.push_back(static_cast<int>(k));
        }
    }
    auto shape = [](double a, int k) { return a * (1 - std::pow(a, k)) / (1 - a); };

    double best_a = 0, best_fraction = 0, best_error = std::numeric_limits<double>::infinity();
    for (int step = 1; step <= 999; ++step) {
        const double a = step / 1000.0;
        double dot = 0, norm = 0;
        for (size_t i = 0; i < shortfall.size(); ++i) {
            double g = shape(a, position[i]);
            dot += g * shortfall[i];
            norm += g * g;
        }
        const double fraction = dot / norm;
        double error = 0;
        for (size_t i = 0; i < shortfall.size(); ++i) error += std::pow(shortfall[i] - fraction * shape(a, position[i]), 2);
        if (error < best_error) best_error = error, best_a = a, best_fraction = fraction;
    }
    // a share below 1e-4 leaves the decay undefined, and is no memory
    if (best_fraction >= 0 && best_fraction < 1e-4) return {0, period};
    if (!(best_fraction >= 0 && best_fraction <= 0.5 && best_a >= 0.01 && best_a <= 0.99))
        throw std::runtime_error("the pump's memory fit gives a share of " + format_number(best_fraction) +
                                 " and a decay of " + format_number(best_a) + " a period, outside its bounds");
    return {best_fraction, -period / std::log(best_a)};
}

ChargeGain charge_gain(const std::vector<double>& offsets, const std::vector<double>& charges) {
    if (offsets.size() != charges.size() || offsets.size() < 5)
        throw std::runtime_error("the packet table needs as many charges as offsets, five or more");
    for (size_t k = 1; k < offsets.size(); ++k)
        if (!(offsets[k] > offsets[k - 1])) throw std::runtime_error("packet offsets are not in rising order");
    const double reach = 295e-12, near = 10e-12, far = 150e-12;
    if (!(offsets.front() <= -reach && offsets.back() >= reach))
        throw std::runtime_error("the packet table does not reach 295 ps on both sides");
    auto charge = [&](double offset) { return interpolate(offsets, charges, offset); };
    ChargeGain gain{};
    gain.near = (charge(near) - charge(-near)) / (2 * near);
    double plus = (charges.back() - charge(far)) / (offsets.back() - far);
    double minus = (charge(-far) - charges.front()) / (-far - offsets.front());
    gain.far = std::min(plus, minus);
    if (!(gain.near > 0 && gain.far > 0)) throw std::runtime_error("the packet charge does not rise with the offset");
    gain.ratio = gain.near / gain.far;
    return gain;
}

// PARAMETER FILE

const std::vector<std::string>& loop_keys() {
    static const std::vector<std::string> keys = {
        "corner", "vdd_v", "filter_r_ohm", "filter_c1_f", "filter_c2_f", "pump_vcp_v", "pump_up_a", "pump_dn_a",
        "pfd_reset_s", "monitor_width_gain_plus", "monitor_width_gain_minus", "packet_vcp_v", "packet_offset_s",
        "packet_charge_c", "pump_memory_fraction", "pump_memory_time_s", "preset_v", "preset_r_ohm"};
    return keys;
}

const std::vector<std::string>& curve_keys() {
    static const std::vector<std::string> keys = {"band_vcp_v", "band_hz_0", "band_hz_1", "band_hz_2", "band_hz_3",
                                                  "band_hz_4", "band_hz_5", "band_hz_6", "band_hz_7"};
    return keys;
}

const std::vector<std::string>& divider_keys() {
    static const std::vector<std::string> keys = {"divider_delay_s", "fb_rise_s"};
    return keys;
}

const std::vector<std::string>& control_keys() {
    static const std::vector<std::string> keys = {"control_pole_hz"};
    return keys;
}

std::vector<std::string> block_keys() {
    std::vector<std::string> keys = loop_keys();
    keys.insert(keys.end(), curve_keys().begin(), curve_keys().end());
    keys.insert(keys.end(), divider_keys().begin(), divider_keys().end());
    keys.insert(keys.end(), control_keys().begin(), control_keys().end());
    return keys;
}

void replace_filter(ParameterSet& set, const FilterFit& fit) {
    const std::vector<std::pair<std::string, double>> values = {
        {"filter_r_ohm", fit.r}, {"filter_c1_f", fit.c1}, {"filter_c2_f", fit.c2}};
    for (const auto& [key, value] : values) {
        auto entry = std::find_if(set.entries.begin(), set.entries.end(), [&](const Parameter& p) { return p.key == key; });
        if (entry == set.entries.end()) throw std::runtime_error("no key " + key + " to replace");
        entry->values.assign(1, value);
    }
}

const std::vector<double>& ParameterSet::at(const std::string& key) const {
    for (const auto& entry : entries)
        if (entry.key == key) return entry.values;
    throw std::runtime_error("no key " + key);
}

double ParameterSet::one(const std::string& key) const {
    const auto& values = at(key);
    if (values.size() != 1) throw std::runtime_error(key + " holds " + std::to_string(values.size()) + " values, one expected");
    return values.front();
}

namespace {

bool has_key(const ParameterSet& set, const std::string& key) {
    for (const auto& entry : set.entries)
        if (entry.key == key) return true;
    return false;
}

void require(bool condition, const std::string& what) {
    if (!condition) throw std::runtime_error(what);
}

void check_ascending(const std::vector<double>& values, double least_step, const std::string& key) {
    for (size_t k = 1; k < values.size(); ++k)
        require(values[k] - values[k - 1] >= least_step, key + " is not ascending in steps of " + format_number(least_step) + " or more");
}

void check_positive(const std::vector<double>& values, const std::string& key) {
    for (double value : values) require(value > 0, key + " holds a value that is not positive");
}

}  // namespace

void check_parameters(const ParameterSet& set, const std::vector<std::string>& keys) {
    std::vector<std::string> found;
    if (!set.corner.empty()) found.push_back("corner");
    for (const auto& entry : set.entries) found.push_back(entry.key);
    if (found != keys) {
        std::string list;
        for (const auto& key : found) list += " " + key;
        throw std::runtime_error("keys out of place:" + list);
    }
    for (const auto& entry : set.entries) {
        require(!entry.values.empty(), entry.key + " holds no value");
        for (double value : entry.values) require(std::isfinite(value), entry.key + " holds a value that is not finite");
    }

    const std::vector<std::string> single = {
        "vdd_v", "filter_r_ohm", "filter_c1_f", "filter_c2_f", "pfd_reset_s", "monitor_width_gain_plus",
        "monitor_width_gain_minus", "packet_vcp_v", "preset_v", "preset_r_ohm", "divider_delay_s", "fb_rise_s",
        "control_pole_hz"};
    for (const auto& key : single)
        if (has_key(set, key)) {
            require(set.at(key).size() == 1, key + " must hold one value");
            if (key != "preset_v") check_positive(set.at(key), key);
        }

    if (has_key(set, "pump_vcp_v")) {
        const auto& vcp = set.at("pump_vcp_v");
        const double vdd = set.one("vdd_v");
        require(vcp.size() >= 7, "pump_vcp_v holds fewer than seven points");
        check_ascending(vcp, 0.1 - 1e-6, "pump_vcp_v");
        require(std::fabs(vcp.front() - 0.05) < 1e-3 && std::fabs(vcp.back() - (vdd - 0.05)) < 2e-3,
                "pump_vcp_v does not run from 0.05 V to vdd - 0.05 V");
        for (int tenth = 3; tenth <= 9; ++tenth)
            require(std::any_of(vcp.begin(), vcp.end(), [&](double v) { return std::fabs(v - tenth / 10.0) < 1e-6; }),
                    "pump_vcp_v misses " + format_number(tenth / 10.0) + " V");
        for (const std::string key : {"pump_up_a", "pump_dn_a"}) {
            require(set.at(key).size() == vcp.size(), key + " and pump_vcp_v differ in length");
            check_positive(set.at(key), key);
        }
    }
    if (has_key(set, "packet_vcp_v"))
        require(set.one("packet_vcp_v") < set.one("vdd_v"), "packet_vcp_v lies above vdd");
    if (has_key(set, "packet_offset_s")) {
        const auto& offset = set.at("packet_offset_s");
        check_ascending(offset, 1e-15, "packet_offset_s");
        require(std::find(offset.begin(), offset.end(), 0.0) != offset.end(), "packet_offset_s does not hold 0");
        require(offset.front() <= -300e-12 && offset.back() >= 300e-12, "packet_offset_s does not span -300 to 300 ps");
        require(set.at("packet_charge_c").size() == offset.size(), "packet_charge_c and packet_offset_s differ in length");
    }
    if (has_key(set, "band_vcp_v")) {
        const auto& vcp = set.at("band_vcp_v");
        check_ascending(vcp, 1e-6, "band_vcp_v");
        for (int band = 0; band <= 7; ++band) {
            const std::string key = "band_hz_" + std::to_string(band);
            require(set.at(key).size() == vcp.size(), key + " and band_vcp_v differ in length");
            check_positive(set.at(key), key);
        }
    }
}

ParameterSet read_parameters(const std::string& path, const std::vector<std::string>& keys) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    ParameterSet set;
    std::string line;
    size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        if (!line.empty() && line[0] == '#') {
            set.comments.push_back(line);
            continue;
        }
        std::istringstream fields(line);
        std::string key;
        if (!(fields >> key)) throw std::runtime_error(where + "empty line");
        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (words.empty()) throw std::runtime_error(where + key + " holds no value");
        if (key == "corner") {
            if (words.size() != 1 || !set.corner.empty() || !set.entries.empty())
                throw std::runtime_error(where + "the corner line must come first and name one corner");
            set.corner = words.front();
            continue;
        }
        Parameter entry{key, {}};
        for (const auto& word : words) {
            char* end = nullptr;
            double value = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end || !std::isfinite(value))
                throw std::runtime_error(where + key + " holds '" + word + "', not a finite number");
            entry.values.push_back(value);
        }
        set.entries.push_back(entry);
    }
    try {
        check_parameters(set, keys);
    } catch (const std::exception& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
    return set;
}

void write_parameters(const std::string& path, const ParameterSet& set) {
    std::ostringstream text;
    for (const auto& comment : set.comments) text << comment << "\n";
    if (!set.corner.empty()) text << "corner " << set.corner << "\n";
    for (const auto& entry : set.entries) {
        text << entry.key;
        for (double value : entry.values) text << " " << format_number(value);
        text << "\n";
    }
    std::ofstream out(path);
    if (!(out << text.str()) || !out.flush()) throw std::runtime_error("cannot write " + path);
}

// DIVIDER

DividerDelay divider_delay(const Table& table, double settle, size_t min_edges) {
    const auto& t = table.col("time");
    const auto& fb = table.col("v(fb)");
    const auto& supply = table.col("v(vdd)");
    const double half = 0.5 * average(t, supply, t.front(), t.back());

    double low = INFINITY, high = -INFINITY;
    for (size_t k = 0; k < t.size(); ++k)
        if (t[k] > settle) {
            low = std::min(low, fb[k]);
            high = std::max(high, fb[k]);
        }
    if (!(high - low > half)) throw std::runtime_error("fb does not swing after the settle time");

    auto input = crossings(t, difference(table.col("v(in_p)"), table.col("v(in_n)")), 0.0, Edge::rise);
    auto prescaler = crossings(t, difference(table.col("v(xdiv.pre_p)"), table.col("v(xdiv.pre_n)")), 0.0, Edge::rise);
    auto clock = crossings(t, table.col("v(xdiv.pre_clk)"), half, Edge::rise);

    DividerDelay result{};
    std::vector<double> delays;
    for (double edge : crossings(t, fb, half, Edge::rise)) {
        if (edge <= settle) continue;
        double clock_edge = last_before(clock, edge, "pre_clk edge");
        double prescaler_edge = last_before(prescaler, clock_edge, "prescaler output edge");
        double input_edge = last_before(input, prescaler_edge, "rising input crossing");
        delays.push_back(edge - input_edge);
    }
    if (delays.size() < min_edges)
        throw std::runtime_error(std::to_string(delays.size()) + " rising fb edges after the settle time, " +
                                 std::to_string(min_edges) + " needed");
    auto rises = transition_times(t, fb, low, high, Edge::rise, settle);
    if (rises.empty()) throw std::runtime_error("no full rising edge of fb");

    double sum = 0;
    for (double d : delays) sum += d;
    result.delay = sum / delays.size();
    auto [least, most] = std::minmax_element(delays.begin(), delays.end());
    result.spread = *most - *least;
    sum = 0;
    for (double r : rises) sum += r;
    result.rise = sum / rises.size();
    result.edges = static_cast<int>(delays.size());
    return result;
}

// COMMANDS

namespace {

const double window_before = 2e-9;  // packet window around each reference edge, s
const double window_after = 8e-9;
const double repeat_limit = 1e-12;  // repeated packet against the first, as a time at the pump current, s
const double offset_resolution = 1e-14;  // s
const double band_settle = 2e-9;    // as the vco bench
const double divider_settle = 3e-9; // counter supply ramp and first reload

std::string part_path(const std::string& name) { return run_dir() + "/" + name; }

std::string filter_comment(const FilterRun& ac) {
    return "# filter fit on " + std::to_string(ac.fitted) + " AC points from " + brief(ac.from_hz) + " to " +
           brief(ac.to_hz) + " Hz, worst error " + brief(100 * ac.error) + "% on the " + std::to_string(ac.checked) +
           " points between them";
}

// measure blocks-loop CORNER VCP
int loop_command(const std::vector<std::string>& args) {
    if (args.size() != 2) throw std::runtime_error("usage: measure blocks-loop CORNER VCP");
    const std::string corner = args[0];
    if (corner.empty() || corner.find_first_of(" \t#") != std::string::npos) throw std::runtime_error("bad corner name");
    const double vcp = parse_number(args[1]);

    // FILTER
    FilterRun ac = fit_filter_run(read_table(part_path("filter_ac.txt")));
    const FilterFit& filter = ac.fit;

    // PUMP
    Table pump = read_table(part_path("pump_dc.txt"));
    std::vector<double> dn;
    for (double i : pump.col("i_dn_on")) dn.push_back(-i);

    // PRESET
    Table preset = read_table(part_path("preset_dc.txt"));
    if (preset.rows() != 2) throw std::runtime_error("preset_dc.txt must hold two points");
    const auto& forced = preset.col("vcp");
    const auto& into = preset.col("i_preset");
    Thevenin hold = thevenin(forced[0], into[0], forced[1], into[1]);

    // PACKETS
    Table wave = read_table(part_path("packets.txt"));
    const auto& t = wave.col("time");
    const double vdd = average(t, wave.col("v(vdd)"), t.front(), t.back());
    PacketTraces traces{t, wave.col("v(ref)"), wave.col("v(fb)"), wave.col("v(up)"), wave.col("v(dn)"), wave.col("i(vforce)")};
    PacketRun run = measure_packets(traces, vdd / 2, read_packet_plan(part_path("packet_plan.txt")), window_before, window_after);

    const Packet& aligned = packet_at(run, 0);
    const double pump_current = 0.5 * (interpolate(pump.col("vcp"), pump.col("i_up_on"), vcp) +
                                       interpolate(pump.col("vcp"), dn, vcp));
    const double repeat_error = std::fabs(run.repeat.charge - aligned.charge) / pump_current;
    if (!(repeat_error <= repeat_limit))
        throw std::runtime_error("the repeated aligned packet differs from the first by " +
                                 format_number(repeat_error * 1e12) + " ps at the pump current: the pump has not settled");

    // The pins see the same source and load, so at offset 0 the edges cross within a few
    // zeptoseconds; 10 fs steps give that cycle an offset of exactly 0.
    std::vector<double> offsets, charges;
    for (const auto& packet : run.packets) {
        offsets.push_back(std::round(packet.offset / offset_resolution) * offset_resolution);
        charges.push_back(packet.charge);
    }

    PumpMemory memory = pump_memory(run.trains, run.train_period);
    print_figure("pump_memory_pct", 100 * memory.fraction);
    print_figure("pump_memory_ns", memory.time * 1e9);

    ChargeGain gain = charge_gain(offsets, charges);
    print_figure("charge_gain_near_ua", gain.near * 1e6);
    print_figure("charge_gain_far_ua", gain.far * 1e6);
    print_figure("charge_gain_ratio", gain.ratio);

    ParameterSet set;
    set.corner = corner;
    set.comments = {
        filter_comment(ac),
        "# aligned packet " + brief(aligned.charge) + " C, " + brief(run.repeat.charge) +
            " C when repeated after the largest packet",
        "# quiescent current " + brief(run.quiescent_current) + " A into vcp, taken off every packet window",
    };
    set.entries = {
        {"vdd_v", {vdd}},
        {"filter_r_ohm", {filter.r}},
        {"filter_c1_f", {filter.c1}},
        {"filter_c2_f", {filter.c2}},
        {"pump_vcp_v", pump.col("vcp")},
        {"pump_up_a", pump.col("i_up_on")},
        {"pump_dn_a", dn},
        {"pfd_reset_s", {0.5 * (aligned.up_width + aligned.dn_width)}},
        {"monitor_width_gain_plus", {width_gain(packet_at(run, 20e-12))}},
        {"monitor_width_gain_minus", {width_gain(packet_at(run, -20e-12))}},
        {"packet_vcp_v", {vcp}},
        {"packet_offset_s", offsets},
        {"packet_charge_c", charges},
        {"pump_memory_fraction", {memory.fraction}},
        {"pump_memory_time_s", {memory.time}},
        {"preset_v", {hold.v}},
        {"preset_r_ohm", {hold.r}},
    };
    check_parameters(set, loop_keys());
    write_parameters(part_path("loop_blocks.txt"), set);
    return 0;
}

// measure blocks-curves: curve_b<band>_v<mV>.txt at 300, 600 and 900 mV
int curves_command(const std::vector<std::string>& args) {
    if (!args.empty()) throw std::runtime_error("usage: measure blocks-curves");
    const std::vector<int> millivolts = {300, 600, 900};
    ParameterSet set;
    Parameter vcp{"band_vcp_v", {}};
    for (int mv : millivolts) vcp.values.push_back(mv / 1000.0);
    set.entries.push_back(vcp);
    for (int band = 0; band <= 7; ++band) {
        Parameter curve{"band_hz_" + std::to_string(band), {}};
        for (int mv : millivolts) {
            Table wave = read_table(part_path("curve_b" + std::to_string(band) + "_v" + std::to_string(mv) + ".txt"));
            curve.values.push_back(oscillation_frequency(wave.col("time"), difference(wave.col("v(ring_p)"), wave.col("v(ring_n)")), band_settle));
        }
        set.entries.push_back(curve);
    }
    check_parameters(set, curve_keys());
    write_parameters(part_path("band_curves.txt"), set);
    return 0;
}

// measure blocks-divider: divider_wave.txt into divider_delay.txt
int divider_command(const std::vector<std::string>& args) {
    if (!args.empty()) throw std::runtime_error("usage: measure blocks-divider");
    DividerDelay delay = divider_delay(read_table(part_path("divider_wave.txt")), divider_settle, 2);
    ParameterSet set;
    set.comments = {"# divider delay over " + std::to_string(delay.edges) + " fb edges, spread " + brief(delay.spread) + " s"};
    set.entries = {{"divider_delay_s", {delay.delay}}, {"fb_rise_s", {delay.rise}}};
    check_parameters(set, divider_keys());
    write_parameters(part_path("divider_delay.txt"), set);
    return 0;
}

// measure blocks: blocks.txt from the four parts
int merge_command(const std::vector<std::string>& args) {
    if (!args.empty()) throw std::runtime_error("usage: measure blocks");
    ParameterSet whole = read_parameters(part_path("loop_blocks.txt"), loop_keys());
    for (const auto& [name, keys] : {std::make_pair("band_curves.txt", curve_keys()),
                                     std::make_pair("divider_delay.txt", divider_keys()),
                                     std::make_pair("control_pole.txt", control_keys())}) {
        ParameterSet part = read_parameters(part_path(name), keys);
        whole.comments.insert(whole.comments.end(), part.comments.begin(), part.comments.end());
        whole.entries.insert(whole.entries.end(), part.entries.begin(), part.entries.end());
    }
    check_parameters(whole, block_keys());
    write_parameters(part_path("blocks.txt"), whole);
    return 0;
}

// measure blocks-filter BLOCKS: blocks.txt, the whole set BLOCKS with the filter fitted to filter_ac.txt
int filter_command(const std::vector<std::string>& args) {
    if (args.size() != 1) throw std::runtime_error("usage: measure blocks-filter BLOCKS");
    ParameterSet whole = read_parameters(args[0], block_keys());
    FilterRun ac = fit_filter_run(read_table(part_path("filter_ac.txt")));
    replace_filter(whole, ac.fit);
    whole.comments.insert(whole.comments.begin(), {"# " + args[0] + " with the filter of this run", filter_comment(ac)});
    check_parameters(whole, block_keys());
    write_parameters(part_path("blocks.txt"), whole);
    print_figure("filter_r_ohm", ac.fit.r);
    print_figure("filter_c1_pf", ac.fit.c1 * 1e12);
    print_figure("filter_c2_pf", ac.fit.c2 * 1e12);
    return 0;
}

}  // namespace

GRAIN_COMMAND("blocks-loop", loop_command);
GRAIN_COMMAND("blocks-curves", curves_command);
GRAIN_COMMAND("blocks-divider", divider_command);
GRAIN_COMMAND("blocks", merge_command);
GRAIN_COMMAND("blocks-filter", filter_command);

}  // namespace grain
