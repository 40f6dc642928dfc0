// =============================================================================
// addleak_closed_loop_tb.cpp   Logic checked in the loop with the analog model
// =============================================================================

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

#include "verilated.h"
#include "Vaddleak_closed_loop.h"
#include "addleak_bench.h"

namespace addleak {
namespace {

// -----------------------------------------------------------------------------
// Clock
// -----------------------------------------------------------------------------
constexpr double PERIOD_NS = 2000.0;
constexpr double SAMPLE_NS = 170.0;
constexpr double HIGH_NS   = 1000.0;
constexpr double SHARE_NS  = 500.0;
constexpr double LOW_NS    = PERIOD_NS - HIGH_NS;
constexpr double RESET_NS  = 1500.0;
constexpr double F_CLK     = 1e9 / PERIOD_NS;

// -----------------------------------------------------------------------------
// Model parameters
// -----------------------------------------------------------------------------
// Typical-corner figures for range L at 85 C. They are test inputs typed in
// by hand, not values fitted to the benches.
struct Parameters {
    double c_node;
    double v_ref;
    double v_pre;
    double threshold;
    double tau;
    double c_dac_l;
    double c_dac_h;
    double release_step;
};

constexpr Parameters TYPICAL = {
    2.9e-12,     // c_node
    0.55,        // v_ref
    1.45,        // v_pre
    -0.0001,     // threshold
    0.80e-6,     // tau
    13e-15,      // c_dac_l
    125e-15,     // c_dac_h
    5.4e-3,      // release_step
};

// Diode leakage at the typical corner, also test inputs. The 60 C and 100 C
// figures are interpolated at a doubling every 9.5 C.
constexpr double LEAKAGE_40C  = 20e-12;
constexpr double LEAKAGE_60C  = 0.18e-9;
constexpr double LEAKAGE_80C  = 0.76e-9;
constexpr double LEAKAGE_85C  = 1.13e-9;
constexpr double LEAKAGE_100C = 3.4e-9;
constexpr double LEAKAGE_125C = 20.5e-9;

// Tolerances
// A window's count can differ from the charge balance by one pulse at each
// end, and by about one more for the spread of the node's level at a share.
constexpr double NODE_TOLERANCE = 1e-9;
constexpr double CODE_TOLERANCE = 3.0;

// -----------------------------------------------------------------------------
// Charge balance
// -----------------------------------------------------------------------------
double packet_swing(const Parameters& model)
{
    return (model.v_pre - model.v_ref) * (1.0 - std::exp(-LOW_NS * 1e-9 / model.tau));
}

double packet_charge(const Parameters& model, bool range)
{
    const double c_dac = range ? model.c_dac_h : model.c_dac_l;
    return c_dac * model.c_node / (c_dac + model.c_node) * packet_swing(model);
}

// The share draws from the node's level as the share closes, not from
// V_REF. A decision finds the node on average half a cycle's droop below
// the threshold, and the share closes SHARE_NS later, which widens the
// swing by about 1.5 % in range H at 125 C, so it is taken in.
double expected_code(const Parameters& model, double leakage, bool range)
{
    const double droop = leakage / model.c_node / F_CLK;
    const double swing = packet_swing(model);
    const double level = swing - model.threshold + droop * (0.5 + SHARE_NS / PERIOD_NS);
    return leakage * window_length(range) / (packet_charge(model, range) * F_CLK) * swing / level;
}

std::string volts(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9f V", value);
    return text;
}

// -----------------------------------------------------------------------------
// Testbench
// -----------------------------------------------------------------------------
class ClosedBench {
public:
    ClosedBench(Tally& tally, const Parameters& model)
        : tally_(tally), model_(model), context_(new VerilatedContext)
    {
        // The model reads its parameters with $value$plusargs from the
        // thread's context, so that context is set before the model exists.
        std::vector<std::string> words = {"addleak_closed_loop"};
        add_plusarg(words, "c_node", model.c_node);
        add_plusarg(words, "v_ref", model.v_ref);
        add_plusarg(words, "v_pre", model.v_pre);
        add_plusarg(words, "threshold", model.threshold);
        add_plusarg(words, "tau", model.tau);
        add_plusarg(words, "c_dac_l", model.c_dac_l);
        add_plusarg(words, "c_dac_h", model.c_dac_h);
        add_plusarg(words, "release_step", model.release_step);
        std::vector<const char*> argv;
        for (const std::string& word : words) argv.push_back(word.c_str());
        context_->commandArgs(static_cast<int>(argv.size()), argv.data());
        Verilated::threadContextp(context_.get());

        dut_.reset(new Vaddleak_closed_loop(context_.get()));
        ticks_per_ns_ = std::pow(10.0, -9 - context_->timeprecision());

        dut_->rst_n   = 1;
        dut_->clk     = 0;
        dut_->clk_s   = 0;
        dut_->range   = 0;
        dut_->leakage = 0.0;
        evaluate_at(0.0);
    }
    ~ClosedBench() { dut_->final(); }

    bool sample() const { return sample_; }
    bool opens_next() const { return pending_ && !before_; }
    double leakage() const { return leakage_; }
    const Parameters& model() const { return model_; }
    const Reference& reference() const { return reference_; }

    Outputs read() const
    {
        Outputs out;
        out.recharge = dut_->recharge;
        out.range_q  = dut_->range_q;
        out.valid    = dut_->valid;
        out.code     = dut_->code;
        out.count    = dut_->count;
        return out;
    }

    void expect(bool condition, const std::string& what)
    {
        if (!tally_.count(condition)) tally_.fail(case_name, cycle_, what);
    }

    // Reset over two clock periods, asserted and released in the low phase.
    // The leakage is changed under reset only.
    void reset(bool range, double leakage)
    {
        const double start = rise_ns_ - PERIOD_NS + RESET_NS;
        range_        = range;
        leakage_      = leakage;
        dut_->leakage = leakage;
        dut_->rst_n   = 0;
        dut_->range   = range;
        reference_.reset();
        evaluate_at(start);
        check_reset("assert");

        for (int i = 0; i < 2; ++i) {
            set_clocks(rise_ns_, true, false);
            check_reset("clk");
            set_clocks(rise_ns_ + SAMPLE_NS, true, true);
            check_reset("clk_s");
            set_clocks(rise_ns_ + HIGH_NS, false, false);
            check_reset("fall");
            rise_ns_ += PERIOD_NS;
        }

        const double release = rise_ns_ - PERIOD_NS + RESET_NS;
        dut_->rst_n = 1;
        evaluate_at(release);
        compare("release");
        anchor_node_ = model_.v_ref + model_.release_step;
        anchor_ns_   = release;
        shared_      = false;
        pending_     = true;
        before_      = true;
        cycle_       = 0;
    }

    // One period. CLK rises, RANGE may move and CLK_S samples COMP, both fall.
    void step(bool range)
    {
        set_clocks(rise_ns_, true, false);
        reference_.clock(range_);
        compare("clk");
        check_node();
        check_decision();

        range_      = range;
        sample_     = dut_->comp;
        dut_->range = range;
        set_clocks(rise_ns_ + SAMPLE_NS, true, true);
        reference_.sample(sample_);
        compare("clk_s");
        before_  = pending_;
        pending_ = sample_;

        set_clocks(rise_ns_ + HIGH_NS, false, false);
        compare("fall");
        if (reference_.outputs().recharge) {
            shared_       = true;
            shared_range_ = reference_.applied();
            share_ns_     = rise_ns_ + SHARE_NS;
        }

        rise_ns_ += PERIOD_NS;
        ++cycle_;
    }

public:
    std::string case_name;

private:
    static void add_plusarg(std::vector<std::string>& words, const char* name, double value)
    {
        char text[64];
        std::snprintf(text, sizeof text, "+%s=%.17g", name, value);
        words.emplace_back(text);
    }

    void evaluate_at(double ns)
    {
        context_->time(static_cast<uint64_t>(std::llround(ns * ticks_per_ns_)));
        dut_->eval();
    }

    void set_clocks(double ns, bool clk, bool clk_s)
    {
        dut_->clk   = clk;
        dut_->clk_s = clk_s;
        evaluate_at(ns);
    }

    double droop(double from_ns, double to_ns) const
    {
        return leakage_ / model_.c_node * (to_ns - from_ns) * 1e-9;
    }

    // Node at the rise, from the model's own node at the rise before, the
    // droop and the share at the fall between. An idle period must droop by
    // exactly leakage / c_node * 2 us, which also proves the time base.
    void check_node()
    {
        double want = anchor_node_;
        if (shared_) {
            const double c_dac = shared_range_ ? model_.c_dac_h : model_.c_dac_l;
            const double top   = model_.v_ref + packet_swing(model_);
            want -= droop(anchor_ns_, share_ns_);
            want  = (model_.c_node * want + c_dac * top) / (model_.c_node + c_dac);
            want -= droop(share_ns_, rise_ns_);
        } else {
            want -= droop(anchor_ns_, rise_ns_);
        }

        const double got = dut_->node;
        if (!tally_.count(std::fabs(got - want) <= NODE_TOLERANCE))
            tally_.fail(case_name, cycle_,
                        std::string(shared_ ? "node after a share" : "idle droop") + ", node "
                            + volts(got) + ", expected " + volts(want));

        anchor_node_ = got;
        anchor_ns_   = rise_ns_;
        shared_      = false;
    }

    void check_decision()
    {
        const bool want = dut_->node < model_.v_ref + model_.threshold;
        if (!tally_.count(static_cast<bool>(dut_->comp) == want))
            tally_.fail(case_name, cycle_, "COMP is " + std::to_string(dut_->comp) + " at node "
                                               + volts(dut_->node));
    }

    void check_reset(const char* phase)
    {
        compare(phase);
        if (!tally_.count(dut_->node == model_.v_ref))
            tally_.fail(case_name, cycle_,
                        std::string("node under reset after ") + phase + " is " + volts(dut_->node));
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
            tally_.fail(case_name, cycle_,
                        std::string(name) + " after " + phase + " is " + std::to_string(got)
                            + ", reference " + std::to_string(want));
    }

    Tally&                                tally_;
    Parameters                            model_;
    std::unique_ptr<VerilatedContext>     context_;
    std::unique_ptr<Vaddleak_closed_loop> dut_;
    Reference                             reference_;
    double ticks_per_ns_ = 1.0;
    double rise_ns_      = PERIOD_NS;
    double leakage_      = 0.0;
    double anchor_node_  = 0.0;
    double anchor_ns_    = 0.0;
    double share_ns_     = 0.0;
    bool   shared_       = false;
    bool   shared_range_ = false;
    bool   range_        = false;
    bool   sample_       = false;
    bool   pending_      = true;
    bool   before_       = true;
    long   cycle_        = 0;
};

// -----------------------------------------------------------------------------
// Window steps
// -----------------------------------------------------------------------------
// From reset, or from a boundary that changed the range, COUNT must stay 0
// until the rise after the first pulse that follows a cycle without one, and
// read 1 there. The first rise after release sees the sampler's reset value,
// which the bench counts as a pulse, so that it never makes a gap.
void expect_opening_after_gap(ClosedBench& bench, bool range, int limit, const std::string& what)
{
    for (int i = 0; i < limit; ++i) {
        const bool opens = bench.opens_next();
        bench.step(range);
        const int count = bench.read().count;
        if (opens) {
            bench.expect(count == 1, "window opens at the first pulse after a gap, " + what);
            return;
        }
        bench.expect(count == 0, "no window before the first pulse after a gap, " + what);
    }
    bench.expect(false, "no pulse after a gap within " + std::to_string(limit) + " cycles, " + what);
}

// Runs whole windows and checks every CODE against the charge balance.
void expect_codes(ClosedBench& bench, bool range, int windows)
{
    const Parameters& model = bench.model();
    const double      want  = expected_code(model, bench.leakage(), range);
    const long        limit = static_cast<long>(windows + 1) * window_length(range);

    int closed = 0;
    for (long i = 0; i < limit && closed < windows; ++i) {
        bench.step(range);
        const Reference& reference = bench.reference();
        const Outputs    out       = bench.read();
        if (reference.window_open() && reference.elapsed() == 0 && out.valid) {
            ++closed;
            char text[96];
            std::snprintf(text, sizeof text, "CODE %d against %.2f from the charge balance",
                          out.code, want);
            bench.expect(std::fabs(out.code - want) <= CODE_TOLERANCE, text);
        }
    }
    bench.expect(closed == windows, "only " + std::to_string(closed) + " valid windows of "
                                        + std::to_string(windows));
}

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------
void case_temperature(ClosedBench& bench, bool range, double leakage, const char* name)
{
    bench.case_name = name;
    bench.reset(range, leakage);
    expect_opening_after_gap(bench, range, 2000, "after reset");
    expect_codes(bench, range, 2);
}

// Range L at 125 C. The packets cannot keep up, so COMP stays high and
// CODE saturates.
void case_too_hot(ClosedBench& bench)
{
    bench.case_name = "closed_too_hot_L";
    bench.reset(false, LEAKAGE_125C);

    // The release step holds COMP low for at most the first decision, so the
    // window opens on the pulse after that gap, or else by the stuck rule.
    int opened = -1;
    for (int i = 0; i <= STUCK_CYCLES + 1 && opened < 0; ++i) {
        bench.step(false);
        if (bench.read().count == 1) opened = i;
    }
    bench.expect(opened >= 0, "window opens within the stuck limit");

    bool always_high = true;
    for (int i = 0; i < window_length(false); ++i) {
        bench.step(false);
        always_high = always_high && bench.sample();
    }
    const Outputs out = bench.read();
    bench.expect(always_high, "COMP high on every cycle of the window");
    bench.expect(out.valid && out.code == FULL_SCALE, "saturated code with VALID");
}

// Reset in the middle of a window, then a fresh start.
void case_reset_mid_run(ClosedBench& bench)
{
    bench.case_name = "closed_reset_mid_run";
    bench.reset(false, LEAKAGE_85C);
    expect_opening_after_gap(bench, false, 2000, "after the first reset");
    expect_codes(bench, false, 1);
    for (int i = 0; i < 1500; ++i) bench.step(false);

    bench.reset(false, LEAKAGE_85C);
    const Outputs out = bench.read();
    bench.expect(!out.valid && out.code == 0 && out.count == 0, "outputs cleared by reset");
    expect_opening_after_gap(bench, false, 2000, "after the reset in the window");
    expect_codes(bench, false, 1);
}

// RANGE moves inside a window, L to H and back. range_q waits for the
// boundary, and the new range opens its own window after a gap.
void case_range_in_window(ClosedBench& bench)
{
    bench.case_name = "closed_range_in_window";
    bench.reset(false, LEAKAGE_85C);
    expect_opening_after_gap(bench, false, 2000, "range L after reset");
    expect_codes(bench, false, 1);

    for (int i = 0; i < 1000; ++i) bench.step(false);
    bench.step(true);
    bench.step(true);
    bench.expect(!bench.read().valid, "VALID falls with the registered pin");
    bench.expect(!bench.read().range_q, "range_q waits for the boundary");
    while (bench.reference().elapsed() != 0) bench.step(true);
    bench.expect(bench.read().range_q, "range_q moves at the boundary");
    expect_opening_after_gap(bench, true, 2000, "range H after L");
    expect_codes(bench, true, 1);

    for (int i = 0; i < 700; ++i) bench.step(true);
    while (bench.reference().elapsed() != 0) bench.step(false);
    bench.expect(!bench.read().range_q, "range_q moves back at the boundary");
    expect_opening_after_gap(bench, false, 2000, "range L after H");
    expect_codes(bench, false, 1);
}

// RANGE moves before the first window opens and is taken at once. The
// registered pin reaches range_q on the second rise, where a start is never
// taken, so the order holds whatever the node does.
void case_range_before_window(ClosedBench& bench)
{
    bench.case_name = "closed_range_before_window";
    bench.reset(true, LEAKAGE_100C);
    bench.step(false);
    bench.step(false);
    bench.expect(bench.read().range_q, "range_q takes range H with no window");
    bench.step(false);
    bench.expect(!bench.read().range_q, "range_q takes range L with no window");
    expect_opening_after_gap(bench, false, 2000, "range L after H");
    expect_codes(bench, false, 1);
}

}  // namespace

// -----------------------------------------------------------------------------
// Entry
// -----------------------------------------------------------------------------
void run_closed_loop_cases(Tally& tally)
{
    ClosedBench bench(tally, TYPICAL);

    case_temperature(bench, false, LEAKAGE_40C, "closed_L_40C");
    case_temperature(bench, false, LEAKAGE_60C, "closed_L_60C");
    case_temperature(bench, false, LEAKAGE_85C, "closed_L_85C");
    case_temperature(bench, true, LEAKAGE_80C, "closed_H_80C");
    case_temperature(bench, true, LEAKAGE_100C, "closed_H_100C");
    case_temperature(bench, true, LEAKAGE_125C, "closed_H_125C");
    case_too_hot(bench);
    case_reset_mid_run(bench);
    case_range_in_window(bench);
    case_range_before_window(bench);
}

}  // namespace addleak
