// =============================================================================
// addleak_bench.h   Reference model and check tally of the logic benches
// =============================================================================

#ifndef ADDLEAK_BENCH_H
#define ADDLEAK_BENCH_H

#include <cstdio>
#include <string>

namespace addleak {

constexpr int STUCK_CYCLES   = 64;
constexpr int FULL_SCALE     = 4095;

inline int window_length(bool range) { return range ? 2048 : 4096; }

struct Outputs {
    bool recharge = false;
    bool range_q  = false;
    bool valid    = false;
    int  code     = 0;
    int  count    = 0;
};

// -----------------------------------------------------------------------------
// Reference model
// -----------------------------------------------------------------------------
// Written from the decimator's rules as a window tracker, not as a copy of
// the RTL registers.
class Reference {
public:
    void reset()
    {
        *this = Reference();
    }

    void sample(bool comp) { recharge_ = comp; }

    // One rising edge of CLK with the RECHARGE of the cycle just ended.
    void clock(bool range_pin_now)
    {
        const bool pulse = recharge_;

        if (!window_open_) {
            const bool after_gap = pulse && seen_gap_;
            run_ = pulse ? run_ + 1 : 0;
            if (pin_ != applied_) {
                applied_ = pin_;
                run_     = 0;
            } else if (after_gap || run_ >= STUCK_CYCLES) {
                window_open_ = true;
                elapsed_     = 1;
                pulses_      = 1;
            }
        } else {
            pulses_ += pulse ? 1 : 0;
            elapsed_ += 1;
            if (pin_ != applied_) code_good_ = false;
            if (elapsed_ == window_length(applied_)) {
                code_    = pulses_ > FULL_SCALE ? FULL_SCALE : pulses_;
                elapsed_ = 0;
                pulses_  = 0;
                if (pin_ != applied_) {
                    applied_      = pin_;
                    code_good_    = false;
                    window_open_  = false;
                    run_          = 0;
                } else {
                    code_good_ = true;
                }
            }
        }

        // The first edge after reset holds the sampler's reset value, not a
        // decision, so it never counts as a cycle without a pulse.
        seen_gap_   = !pulse && !first_edge_;
        first_edge_ = false;
        pin_        = range_pin_now;
    }

    Outputs outputs() const
    {
        Outputs out;
        out.recharge = recharge_;
        out.range_q  = applied_;
        out.valid    = code_good_ && pin_ == applied_;
        out.code     = code_;
        out.count    = pulses_ > FULL_SCALE ? FULL_SCALE : pulses_;
        return out;
    }

    bool window_open() const { return window_open_; }
    int  elapsed() const { return elapsed_; }
    bool applied() const { return applied_; }

private:
    bool recharge_    = false;
    bool pin_         = false;
    bool applied_     = false;
    bool window_open_ = false;
    bool seen_gap_    = false;
    bool code_good_   = false;
    bool first_edge_  = true;
    int  run_         = 0;
    int  elapsed_     = 0;
    int  pulses_      = 0;
    int  code_        = 0;
};

// -----------------------------------------------------------------------------
// Check tally
// -----------------------------------------------------------------------------
// Shared by the open-loop and closed-loop benches, so that the binary prints
// one total of each.
class Tally {
public:
    static constexpr long MESSAGES_SHOWN = 12;

    bool count(bool passed)
    {
        ++checks_;
        return passed;
    }

    void fail(const std::string& where, long cycle, const std::string& what)
    {
        if (failures_ < MESSAGES_SHOWN)
            std::printf("FAIL case %s cycle %ld: %s\n", where.c_str(), cycle, what.c_str());
        ++failures_;
    }

    long failures() const { return failures_; }
    long checks() const { return checks_; }

private:
    long failures_ = 0;
    long checks_   = 0;
};

// Closed-loop cases, in addleak_closed_loop_tb.cpp
void run_closed_loop_cases(Tally& tally);

}  // namespace addleak

#endif
