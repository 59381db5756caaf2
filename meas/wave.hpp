// Waveform tables written by ngspice and the edge arithmetic the benches share.
#pragma once

#include <string>
#include <vector>

namespace grain {

struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& col(const std::string& name) const;
    bool has(const std::string& name) const;
    size_t rows() const { return columns.empty() ? 0 : columns.front().size(); }
};

// wrdata output after 'set wr_vecnames' and 'set wr_singlescale'
Table read_table(const std::string& path);

enum class Edge { rise, fall };

// level crossings with linear interpolation between samples
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v,
                              double level, Edge edge);

// 10-90% rise and 90-10% fall durations of every complete edge that starts after a time; an
// edge is complete when the signal goes from below low to above high (or back) without turning
struct Transitions {
    std::vector<double> rise;
    std::vector<double> fall;
};
Transitions transitions(const std::vector<double>& t, const std::vector<double>& v, double low,
                        double high, double after);

// value of v at time x, linear between samples
double interpolate(const std::vector<double>& t, const std::vector<double>& v, double x);

// mean of v over [from, to] by the trapezoid rule
double average(const std::vector<double>& t, const std::vector<double>& v, double from, double to);

std::vector<double> difference(const std::vector<double>& a, const std::vector<double>& b);

// $SIGNOFF_DIR, or the current folder when it is unset
std::string run_dir();

void print_figure(const std::string& name, double value);

// a whole argument as a number, or an error naming it
double parse_number(const std::string& text);

}  // namespace grain
