// Cycle counting for the divider bench.
#pragma once

#include <string>
#include <vector>

#include "wave.hpp"

namespace grain {

struct DividerCase {
    std::string label;    // figure suffix, e.g. "n31" or "ring_n31"
    int ratio = 0;        // N
    int periods = 0;      // fb periods checked
    int errors = 0;       // periods whose count differs from N
    double input_frequency = 0;    // input cycles over the checked periods, Hz
    double mod_path_deassert = 0;  // worst pre edge to mc falling, s; 0 when mc never falls
    double mod_path_assert = 0;    // worst pre edge to mc rising, s; 0 when mc never rises
};

// input rising edges in each interval (fb[k], fb[k+1]], for k from skip on
std::vector<int> cycles_per_period(const std::vector<double>& input_rises,
                                   const std::vector<double>& fb_rises, size_t skip);

// for each mc edge after 'after', the time since the latest pre edge before it; the worst
double worst_delay(const std::vector<double>& pre_edges, const std::vector<double>& mc_edges,
                   double after);

// one wrdata file of the bench: v(in_p), v(in_n), v(fb), v(xdiv.pre_p), v(xdiv.pre_n),
// v(xdiv.mc_p), v(xdiv.mc_n); periods start at the first fb edge after 'settle' (s);
// throws when fb does not toggle or too few periods are seen
DividerCase measure_divider_case(const Table& table, const std::string& label, int ratio,
                                 size_t min_periods, double settle);

}  // namespace grain
