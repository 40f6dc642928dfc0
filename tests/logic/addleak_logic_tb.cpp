// =============================================================================
// addleak_logic_tb.cpp   Self-checking Verilator testbench of addleak_logic
// =============================================================================

#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>
#include <string>

#include "verilated.h"
#include "Vaddleak_logic.h"
#include "addleak_bench.h"

namespace {

using addleak::FULL_SCALE;
using addleak::Outputs;
using addleak::Reference;
using addleak::STUCK_CYCLES;
using addleak::Tally;
using addleak::window_length;

// -----------------------------------------------------------------------------
// Vector layout
// -----------------------------------------------------------------------------
constexpr unsigned IN_CLK_S     = 4;
constexpr unsigned IN_RST_N     = 3;
constexpr unsigned IN_COMP      = 2;
constexpr unsigned IN_CLK       = 1;
constexpr unsigned IN_RANGE     = 0;
constexpr unsigned OUT_RECHARGE = 26;
constexpr unsigned OUT_RANGE_Q  = 25;
constexpr unsigned OUT_VALID    = 24;
constexpr unsigned OUT_CODE     = 12;
constexpr unsigned OUT_COUNT    = 0;

// -----------------------------------------------------------------------------
// Testbench
// -----------------------------------------------------------------------------
class Bench {
public:
    // One evaluation with RST_N high first, so that the first reset is an
    // edge for the asynchronous reset.
    explicit Bench(Tally& tally)
        : tally_(tally), context_(new VerilatedContext), dut_(new Vaddleak_logic(context_.get()))
    {
        rst_n_ = true;
        set_clocks(false, false);
    }
    ~Bench() { dut_->final(); }

    long cycle() const { return cycle_; }
    const Reference& reference() const { return reference_; }

    // Reset held over two clock periods with both clocks running.
    void reset(bool range)
    {
        range_ = range;
        rst_n_ = false;
        reference_.reset();
        for (int i = 0; i < 2; ++i) {
            set_clocks(true, false);
            set_clocks(true, true);
            set_clocks(false, false);
        }
        compare("reset");
        rst_n_ = true;
        cycle_ = 0;
    }

    // One period. CLK rises, RANGE may move, CLK_S samples COMP, both fall.
    void step(bool comp, bool range)
    {
        set_clocks(true, false);
        reference_.clock(range_);
        compare("clk");

        range_ = range;
        comp_  = comp;
        set_clocks(true, true);
        reference_.sample(comp);
        compare("clk_s");

        set_clocks(false, false);
        compare("fall");
        ++cycle_;
    }

    Outputs read() const
    {
        const uint32_t word = dut_->outputs;
        Outputs out;
        out.recharge = (word >> OUT_RECHARGE) & 1u;
        out.range_q  = (word >> OUT_RANGE_Q) & 1u;
        out.valid    = (word >> OUT_VALID) & 1u;
        out.code     = (word >> OUT_CODE) & 0xfffu;
        out.count    = (word >> OUT_COUNT) & 0xfffu;
        return out;
    }

    // Directed expectation with a known answer.
    void expect(bool condition, const std::string& what)
    {
        if (!tally_.count(condition)) fail(what);
    }

private:
    void set_clocks(bool clk, bool clk_s)
    {
        uint32_t word = 0;
        word |= (clk_s ? 1u : 0u) << IN_CLK_S;
        word |= (rst_n_ ? 1u : 0u) << IN_RST_N;
        word |= (comp_ ? 1u : 0u) << IN_COMP;
        word |= (clk ? 1u : 0u) << IN_CLK;
        word |= (range_ ? 1u : 0u) << IN_RANGE;
        dut_->inputs = word;
        dut_->eval();
        context_->timeInc(1);
    }

    void compare(const char* phase)
    {
        const Outputs got  = read();
        const Outputs want = reference_.outputs();
        check(got.recharge == want.recharge, phase, "recharge", got.recharge, want.recharge);
        check(got.range_q == want.range_q, phase, "range_q", got.range_q, want.range_q);
        check(got.valid == want.valid, phase, "valid", got.valid, want.valid);
        check(got.code == want.code, phase, "code", got.code, want.code);
        check(got.count == want.count, phase, "count", got.count, want.count);
    }

    void check(bool same, const char* phase, const char* name, int got, int want)
    {
        if (!tally_.count(same))
            fail(std::string(name) + " after " + phase + " is " + std::to_string(got)
                 + ", model " + std::to_string(want));
    }

    void fail(const std::string& what)
    {
        tally_.fail(case_name, cycle_, what);
    }

public:
    std::string case_name;

private:
    Tally&                            tally_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vaddleak_logic>   dut_;
    Reference                         reference_;
    bool  rst_n_ = false;
    bool  comp_  = false;
    bool  range_ = false;
    long  cycle_ = 0;
};

// -----------------------------------------------------------------------------
// Directed cases
// -----------------------------------------------------------------------------
// A run of pulses, then idle cycles, then one pulse: no window may open
// before the pulse that follows the gap, and that pulse opens it.
void expect_window_after_gap(Bench& bench, bool range, int pulses, int gap, const std::string& what)
{
    for (int i = 0; i < pulses; ++i) bench.step(true, range);
    bench.expect(bench.read().count == 0, "no window during the run of pulses, " + what);
    for (int i = 0; i < gap; ++i) bench.step(false, range);
    bench.expect(bench.read().count == 0, "no window over the gap, " + what);
    bench.step(true, range);
    bench.step(false, range);
    bench.expect(bench.read().count == 1, "window opens at the first pulse after the gap, " + what);
}

// Eight pulses straight after reset, one gap, then pulses on every other
// cycle. The window opens on cycle 9, the first pulse after the gap.
void case_start_after_gap(Bench& bench)
{
    bench.case_name = "start_after_gap";
    bench.reset(true);
    expect_window_after_gap(bench, true, 8, 1, "after reset");

    for (int i = 0; i < 2046; ++i) bench.step(i % 2 == 1, true);
    bench.expect(!bench.read().valid, "VALID low inside the first window");
    bench.step(false, true);
    bench.expect(bench.read().valid && bench.read().code == 1024,
                 "first H window of alternate pulses gives 1024");
}

// COMP stuck high from reset. The window opens after STUCK_CYCLES pulses,
// and range L saturates. The first edge after reset carries no pulse. In
// range H the registered pin differs from the reset value of range_q at the
// second edge, which restarts the run one edge later.
void case_stuck_high(Bench& bench, bool range)
{
    bench.case_name = range ? "stuck_high_H" : "stuck_high_L";
    bench.reset(range);
    const int before = STUCK_CYCLES + (range ? 1 : 0);
    for (int i = 0; i < before; ++i) bench.step(true, range);
    bench.expect(bench.read().count == 0, "no window before the stuck limit");
    bench.step(true, range);
    bench.expect(bench.read().count == 1, "window opens at the stuck limit");

    const int length = window_length(range);
    for (int i = 0; i < length; ++i) bench.step(true, range);
    const Outputs out = bench.read();
    bench.expect(out.valid, "VALID after a stuck window");
    bench.expect(out.code == (range ? 2048 : FULL_SCALE), "stuck window code");
}

// RANGE moves with no window open and is taken at once.
void case_range_before_window(Bench& bench)
{
    bench.case_name = "range_before_window";
    bench.reset(false);
    for (int i = 0; i < 4; ++i) bench.step(false, false);
    for (int i = 0; i < 3; ++i) bench.step(false, true);
    bench.expect(bench.read().range_q, "range_q follows RANGE with no window");
    for (int i = 0; i < 3; ++i) bench.step(false, false);
    bench.expect(!bench.read().range_q, "range_q follows RANGE back with no window");

    // The last move was taken on its second edge, so a pulse after the gap
    // opens the window in range L.
    bench.step(true, false);
    bench.step(false, false);
    bench.expect(bench.read().count == 1, "window opens after the range moves");
}

// RANGE moves inside a window. VALID falls once the registered pin departs,
// range_q waits for the boundary, and VALID rises only after a full window
// in the new range.
void case_range_in_window(Bench& bench)
{
    bench.case_name = "range_in_window";
    bench.reset(false);
    bench.step(false, false);
    bench.step(true, false);
    bench.step(false, false);
    for (int i = 0; i < 4095; ++i) bench.step(i % 4 == 0, false);
    bench.expect(bench.read().valid && bench.read().code == 1025, "first L window gives 1025");

    for (int i = 0; i < 100; ++i) bench.step(false, false);
    bench.step(false, true);
    bench.step(false, true);
    bench.expect(!bench.read().valid, "VALID falls with the registered pin");
    bench.expect(!bench.read().range_q, "range_q waits for the boundary");

    while (bench.reference().elapsed() != 0) bench.step(true, true);
    bench.expect(bench.read().range_q, "range_q moves at the boundary");
    bench.expect(!bench.read().valid, "VALID low for the first window of H");

    // The H window waits for a pulse after a gap, as after reset
    expect_window_after_gap(bench, true, 5, 2, "range H after L");
    for (int i = 0; i < 2046; ++i) bench.step(true, true);
    bench.expect(!bench.read().valid, "VALID low until the window ends");
    bench.step(true, true);
    bench.expect(bench.read().valid && bench.read().code == 2047, "first H window is valid");
}

// The same rule from H back to L: the run of L pulses that the node needs
// after H packets is not counted.
void case_range_back_to_low(Bench& bench)
{
    bench.case_name = "range_back_to_low";
    bench.reset(true);
    bench.step(false, true);
    bench.step(false, true);
    bench.step(true, true);
    for (int i = 0; i < 2048; ++i) bench.step(i % 2 == 1, true);
    bench.expect(bench.read().valid && bench.read().code == 1024, "H window gives 1024");

    for (int i = 0; i < 10; ++i) bench.step(false, false);
    while (bench.reference().elapsed() != 0) bench.step(true, false);
    bench.expect(!bench.read().range_q, "range_q moves back at the boundary");
    expect_window_after_gap(bench, false, 20, 1, "range L after H");
}

// -----------------------------------------------------------------------------
// Random cases
// -----------------------------------------------------------------------------
// Pulse density and RANGE moves are drawn per run. Some moves land on the
// last cycles of a window, where the registered pin arrives at the boundary.
void case_random(Bench& bench, std::mt19937& generator, int run)
{
    bench.case_name = "random_" + std::to_string(run);
    std::uniform_real_distribution<double> unit(0.0, 1.0);
    const double density     = 0.05 + 0.9 * unit(generator);
    const double move_chance = unit(generator) < 0.5 ? 2e-4 : 2e-3;
    bool         range       = unit(generator) < 0.5;
    const int    head        = static_cast<int>(unit(generator) * 12);
    const int    cycles      = 9000 + static_cast<int>(unit(generator) * 6000);

    bench.reset(range);
    for (int i = 0; i < head; ++i) bench.step(true, range);

    for (int i = 0; i < cycles; ++i) {
        const Reference& model = bench.reference();
        const int left = window_length(model.applied()) - model.elapsed();
        const bool near_end = model.window_open() && left <= 2;
        if (unit(generator) < move_chance || (near_end && unit(generator) < 0.05))
            range = !range;
        bench.step(unit(generator) < density, range);
    }
}

}  // namespace

// -----------------------------------------------------------------------------
// Main
// -----------------------------------------------------------------------------
int main(int argc, char** argv)
{
    Verilated::commandArgs(argc, argv);
    Tally        tally;
    std::mt19937 generator(20240601u);

    Bench bench(tally);

    case_start_after_gap(bench);
    case_stuck_high(bench, false);
    case_stuck_high(bench, true);
    case_range_before_window(bench);
    case_range_in_window(bench);
    case_range_back_to_low(bench);
    for (int run = 0; run < 40; ++run) case_random(bench, generator, run);

    addleak::run_closed_loop_cases(tally);

    std::printf("failures = %ld\n", tally.failures());
    std::printf("checks = %ld\n", tally.checks());
    return 0;
}
