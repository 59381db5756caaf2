#include "params.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace grain {

namespace {

bool to_number(const std::string& text, double& value) {
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end != text.c_str() && *end == '\0' && std::isfinite(value);
}

Curve curve_of(const KeyFile& file, const std::string& x_key, const std::string& y_key) {
    const auto& x = file.values(x_key);
    const auto& y = file.values(y_key);
    if (x.size() != y.size()) throw std::runtime_error(y_key + " and " + x_key + " differ in length");
    return Curve(x, y);
}

double positive(const KeyFile& file, const std::string& key) {
    double v = file.value(key);
    if (!(v > 0)) throw std::runtime_error(key + " must be positive");
    return v;
}

}  // namespace

KeyFile KeyFile::read(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return parse(text.str(), path);
}

KeyFile KeyFile::parse(const std::string& text, const std::string& origin) {
    KeyFile file;
    file.origin_ = origin;
    std::istringstream in(text);
    std::string line;
    for (size_t number = 1; std::getline(in, line); ++number) {
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream fields(line);
        std::string key;
        if (!(fields >> key)) continue;
        std::vector<std::string> words;
        for (std::string w; fields >> w;) words.push_back(w);
        std::string where = origin + ":" + std::to_string(number);
        if (words.empty()) throw std::runtime_error(where + ": " + key + " has no value");
        if (file.entries_.count(key)) throw std::runtime_error(where + ": " + key + " appears twice");
        std::vector<double> numbers;
        bool numeric = true;
        for (const auto& w : words) {
            double v;
            if (!to_number(w, v)) { numeric = false; break; }
            numbers.push_back(v);
        }
        file.entries_[key] = words;
        if (numeric) file.numbers_[key] = numbers;
    }
    if (file.entries_.empty()) throw std::runtime_error(origin + " holds no keys");
    return file;
}

const std::vector<double>& KeyFile::values(const std::string& key) const {
    auto it = numbers_.find(key);
    if (it != numbers_.end()) return it->second;
    if (entries_.count(key)) throw std::runtime_error(origin_ + ": " + key + " is not a list of numbers");
    throw std::runtime_error(origin_ + ": no " + key);
}

double KeyFile::value(const std::string& key) const {
    const auto& v = values(key);
    if (v.size() != 1) throw std::runtime_error(origin_ + ": " + key + " must be one number");
    return v[0];
}

std::string KeyFile::word(const std::string& key) const {
    auto it = entries_.find(key);
    if (it == entries_.end()) throw std::runtime_error(origin_ + ": no " + key);
    if (it->second.size() != 1) throw std::runtime_error(origin_ + ": " + key + " must be one word");
    return it->second[0];
}

double BandCurves::frequency(int band_code, double vcp) const {
    if (band_code < 0 || band_code > 7) throw std::runtime_error("band out of 0..7");
    return band[band_code](vcp);
}

double BandCurves::slope(int band_code, double vcp) const {
    if (band_code < 0 || band_code > 7) throw std::runtime_error("band out of 0..7");
    return band[band_code].slope(vcp);
}

LoopBlocks loop_blocks_from(const KeyFile& file) {
    LoopBlocks b;
    b.corner = file.word("corner");
    b.vdd = positive(file, "vdd_v");
    b.filter = {positive(file, "filter_r_ohm"), positive(file, "filter_c1_f"), positive(file, "filter_c2_f")};

    b.pump.up = curve_of(file, "pump_vcp_v", "pump_up_a");
    b.pump.down = curve_of(file, "pump_vcp_v", "pump_dn_a");
    for (double i : b.pump.up.y())
        if (!(i >= 0)) throw std::runtime_error("pump_up_a must not be negative");
    for (double i : b.pump.down.y())
        if (!(i >= 0)) throw std::runtime_error("pump_dn_a must not be negative");
    b.pump.reset = positive(file, "pfd_reset_s");
    b.pump.width_gain_plus = positive(file, "monitor_width_gain_plus");
    b.pump.width_gain_minus = positive(file, "monitor_width_gain_minus");
    b.pump.packet_vcp = positive(file, "packet_vcp_v");
    b.pump.packet = curve_of(file, "packet_offset_s", "packet_charge_c");
    const auto& offsets = b.pump.packet.x();
    if (offsets.front() > -100e-12 || offsets.back() < 100e-12)
        throw std::runtime_error("packet_offset_s must span -100 to +100 ps at least");
    // more reference lead must give more charge into vcp: the loop's sign
    if (!(b.pump.packet(offsets.back()) > b.pump.packet(offsets.front())))
        throw std::runtime_error("packet charge does not rise with the reference's lead");
    b.pump.memory_fraction = file.value("pump_memory_fraction");
    if (!(b.pump.memory_fraction >= 0 && b.pump.memory_fraction <= 0.5))
        throw std::runtime_error("pump_memory_fraction must lie within 0 to 0.5");
    b.pump.memory_time = positive(file, "pump_memory_time_s");

    b.preset = {positive(file, "preset_v"), positive(file, "preset_r_ohm")};
    return b;
}

Blocks blocks_from(const KeyFile& file) {
    Blocks b;
    b.loop = loop_blocks_from(file);
    const auto& vcp = file.values("band_vcp_v");
    for (int band = 0; band < 8; ++band) {
        std::string key = "band_hz_" + std::to_string(band);
        const auto& f = file.values(key);
        if (f.size() != vcp.size()) throw std::runtime_error(key + " and band_vcp_v differ in length");
        for (double v : f)
            if (!(v > 0)) throw std::runtime_error(key + " must be positive");
        b.curves.band[band] = Curve(vcp, f);
    }
    b.divider_delay = positive(file, "divider_delay_s");
    b.fb_rise = positive(file, "fb_rise_s");
    b.control_pole = positive(file, "control_pole_hz");
    return b;
}

NoiseSources noise_from(const KeyFile& file) {
    NoiseSources n;
    double band = file.value("noise_band");
    if (band != std::round(band) || band < 0 || band > 7) throw std::runtime_error("noise_band must be 0..7");
    n.band = int(band);
    n.vcp = positive(file, "noise_vcp_v");
    n.f0 = positive(file, "noise_f0_hz");
    n.ring_isf_rms = positive(file, "ring_isf_rms");
    n.ring_isf_dc = file.value("ring_isf_dc");
    n.ring_qmax = positive(file, "ring_qmax_c");
    n.ring_y_white = positive(file, "ring_y_white_per_hz");
    n.ring_y_corner = file.value("ring_y_corner_hz");
    n.v2i_current = positive(file, "v2i_current_a");
    n.v2i_di_dv = positive(file, "v2i_di_dv_a_per_v");
    n.v2i_irel_white = positive(file, "v2i_irel_white_per_hz");
    n.v2i_irel_corner = file.value("v2i_irel_corner_hz");
    n.tail_irel_white = positive(file, "tail_irel_white_per_hz");
    n.tail_irel_corner = file.value("tail_irel_corner_hz");
    n.pump_i_white = positive(file, "pump_i_white_a2_per_hz");
    n.pump_i_corner = file.value("pump_i_corner_hz");
    n.filter_r_v2 = positive(file, "filter_r_v2_per_hz");
    n.divider_jitter = file.value("divider_jitter_s");
    for (double corner : {n.ring_y_corner, n.v2i_irel_corner, n.tail_irel_corner, n.pump_i_corner})
        if (!(corner >= 0)) throw std::runtime_error("a noise corner frequency is negative");
    if (!(n.divider_jitter >= 0)) throw std::runtime_error("divider_jitter_s is negative");
    return n;
}

BandCurves read_band_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::array<std::vector<double>, 8> vcp, hz;
    std::string line;
    for (size_t number = 1; std::getline(in, line); ++number) {
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string w; fields >> w;) words.push_back(w);
        if (words.empty()) continue;
        double band, v, f;
        if (words.size() != 3 || !to_number(words[0], band) || !to_number(words[1], v) || !to_number(words[2], f) ||
            band != std::round(band) || band < 0 || band > 7 || !(f > 0))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected 'band vcp_v f_hz'");
        vcp[int(band)].push_back(v);
        hz[int(band)].push_back(f);
    }
    BandCurves curves;
    for (int band = 0; band < 8; ++band) {
        if (vcp[band].size() < 2) throw std::runtime_error(path + ": band " + std::to_string(band) + " has under two points");
        curves.band[band] = Curve(vcp[band], hz[band]);
    }
    return curves;
}

}  // namespace grain
