#include "wave.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace grain {

const std::vector<double>& Table::col(const std::string& name) const {
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return columns[i];
    throw std::runtime_error("no column '" + name + "' in the table");
}

bool Table::has(const std::string& name) const {
    for (const auto& n : names)
        if (n == name) return true;
    return false;
}

Table read_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);

    Table table;
    std::string line;
    if (!std::getline(in, line)) throw std::runtime_error(path + " is empty");
    std::istringstream header(line);
    for (std::string name; header >> name;) table.names.push_back(name);
    if (table.names.empty()) throw std::runtime_error(path + " has no column names");
    table.columns.resize(table.names.size());

    size_t line_number = 1;
    while (std::getline(in, line)) {
        ++line_number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream fields(line);
        size_t k = 0;
        for (std::string field; fields >> field; ++k) {
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (k >= table.names.size() || end == field.c_str() || *end != '\0' || !std::isfinite(value))
                throw std::runtime_error(path + ":" + std::to_string(line_number) + ": unreadable line");
            table.columns[k].push_back(value);
        }
        if (k != table.names.size())
            throw std::runtime_error(path + ":" + std::to_string(line_number) + ": expected " +
                                     std::to_string(table.names.size()) + " fields");
    }
    if (table.rows() == 0) throw std::runtime_error(path + " holds no data");
    return table;
}

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v,
                              double level, Edge edge) {
    if (t.size() != v.size()) throw std::runtime_error("time and value lengths differ");
    std::vector<double> times;
    for (size_t i = 1; i < t.size(); ++i) {
        double a = v[i - 1] - level;
        double b = v[i] - level;
        bool rising = a < 0 && b >= 0;
        bool falling = a > 0 && b <= 0;
        if ((edge == Edge::rise && rising) || (edge == Edge::fall && falling))
            times.push_back(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b));
    }
    return times;
}

Transitions transitions(const std::vector<double>& t, const std::vector<double>& v, double low,
                        double high, double after) {
    if (t.size() != v.size()) throw std::runtime_error("time and value lengths differ");
    if (!(high > low)) throw std::runtime_error("transition levels out of order");
    Transitions out;
    enum class Side { none, low, high } side = Side::none;
    double left_low = NAN, left_high = NAN;  // last upward crossing of low, downward of high
    auto cross = [&](size_t i, double level) {
        return t[i - 1] + (t[i] - t[i - 1]) * (level - v[i - 1]) / (v[i] - v[i - 1]);
    };
    for (size_t i = 0; i < t.size(); ++i) {
        if (i > 0) {
            if (v[i - 1] < low && v[i] >= low) left_low = cross(i, low);
            if (v[i - 1] > high && v[i] <= high) left_high = cross(i, high);
        }
        if (v[i] < low) {
            if (side == Side::high && left_high > after) out.fall.push_back(cross(i, low) - left_high);
            side = Side::low;
        } else if (v[i] > high) {
            if (side == Side::low && left_low > after) out.rise.push_back(cross(i, high) - left_low);
            side = Side::high;
        }
    }
    return out;
}

double interpolate(const std::vector<double>& t, const std::vector<double>& v, double x) {
    if (t.empty() || t.size() != v.size()) throw std::runtime_error("bad waveform");
    if (x <= t.front()) return v.front();
    if (x >= t.back()) return v.back();
    size_t lo = 0, hi = t.size() - 1;
    while (hi - lo > 1) {
        size_t mid = (lo + hi) / 2;
        (t[mid] <= x ? lo : hi) = mid;
    }
    double span = t[hi] - t[lo];
    return span > 0 ? v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / span : v[hi];
}

double average(const std::vector<double>& t, const std::vector<double>& v, double from, double to) {
    if (!(to > from)) throw std::runtime_error("empty averaging window");
    if (t.empty() || from < t.front() || to > t.back())
        throw std::runtime_error("averaging window lies outside the waveform");
    double sum = 0;
    double prev_t = from, prev_v = interpolate(t, v, from);
    for (size_t i = 0; i < t.size(); ++i) {
        if (t[i] <= from) continue;
        if (t[i] >= to) break;
        sum += 0.5 * (v[i] + prev_v) * (t[i] - prev_t);
        prev_t = t[i];
        prev_v = v[i];
    }
    double end_v = interpolate(t, v, to);
    sum += 0.5 * (end_v + prev_v) * (to - prev_t);
    return sum / (to - from);
}

std::vector<double> difference(const std::vector<double>& a, const std::vector<double>& b) {
    if (a.size() != b.size()) throw std::runtime_error("waveform lengths differ");
    std::vector<double> d(a.size());
    for (size_t i = 0; i < a.size(); ++i) d[i] = a[i] - b[i];
    return d;
}

std::string run_dir() {
    const char* dir = std::getenv("SIGNOFF_DIR");
    return dir && *dir ? dir : ".";
}

void print_figure(const std::string& name, double value) {
    if (!std::isfinite(value)) throw std::runtime_error("figure " + name + " is not finite");
    std::printf("%s = %.6g\n", name.c_str(), value);
}

double parse_number(const std::string& text) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end) throw std::runtime_error("not a number: " + text);
    return value;
}

}  // namespace grain
