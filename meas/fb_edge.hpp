// Edge rates of the divided clock and the reference at the PFD pins.
#pragma once

#include <cstddef>
#include <vector>

#include "wave.hpp"

namespace grain {

// 10-90% time of every edge of one direction that starts after 'after'; the levels are
// taken between low and high
std::vector<double> transition_times(const std::vector<double>& t, const std::vector<double>& v,
                                     double low, double high, Edge edge, double after);

// mean delay from each rising pin crossing after 'after' to the next falling crossing of the
// input stage's output, both at 'level'
double stage_delay(const std::vector<double>& t, const std::vector<double>& pin,
                   const std::vector<double>& stage, double level, double after);

struct EdgeFigures {
    double fb_rise = 0;         // worst 10-90% times, s
    double fb_fall = 0;
    double ref_rise = 0;
    double ref_fall = 0;
    double phase_error = 0;     // reference input delay minus fb input delay, s
    int periods = 0;            // fb periods counted
    int count_errors = 0;       // periods whose count of input cycles differs from N
};

// wrdata file of the fb edge bench: v(in_p), v(in_n), v(fb), v(ref), v(xpfd.refb),
// v(xpfd.fbb); everything before 'settle' (s) is left out; throws when a clock does not
// swing, or fewer than min_periods fb periods or no full edge is seen
EdgeFigures measure_fb_edge(const Table& table, int ratio, double settle, size_t min_periods);

}  // namespace grain
