// The lane stepped bit by bit: transmitter, channel, front end and samplers around rx_logic
#pragma once

#include <array>
#include <cmath>
#include <cstdint>
#include <map>
#include <memory>
#include <utility>
#include <vector>

#include "error_rate.hpp"
#include "link.hpp"
#include "logic.hpp"

namespace quillane {

struct LaneSettings {
    double phase = 0.0;        // s, bench clock's rising crossing after the start of a transmitted bit
    double temperature = 25.0; // C, also where the cursor is found
    std::uint64_t seed = 1;

    // The decision tables follow the temperature in steps of table_step_c, and the estimate and
    // margin are evaluated at the temperature rounded to figure_step_c.
    double table_step_c = 0.01;
    double figure_step_c = 0.1;
};

// Estimate and margin of one PRBS7 period at one boost code and temperature
struct WindowFigures {
    int boost = 0;
    double temperature = 0.0;
    double estimate = 0.0;
    double margin = 0.0;  // s, signed
    double early = 0.0;
    double late = 0.0;
};

// Worst figures over the cycles counted since start_figures
struct RunFigures {
    std::uint64_t cycles = 0;
    double worst_estimate = -1.0;  // none counted yet
    WindowFigures at_worst_estimate;
    double least_margin = HUGE_VAL;
    WindowFigures at_least_margin;
    std::uint64_t decided_bits = 0;
    std::uint64_t decision_errors = 0;
    int boost_low = boost_codes;
    int boost_high = -1;
};

class Lane {
public:
    Lane(const Link& link, const LaneSettings& settings);
    ~Lane();
    Lane(const Lane&) = delete;
    Lane& operator=(const Lane&) = delete;

    // Stepping
    void reset(int cycles = 4);  // reset held over whole cycles, then released
    void step_cycle();           // 64 bits, one 250 MHz cycle
    void step_word();            // 128 bits
    void step_bits(std::uint64_t count);  // whole cycles covering at least `count` bits

    // Registers over APB; each access runs the lane for the bus's word clock cycles
    std::uint32_t read_register(std::uint8_t address);
    void write_register(std::uint8_t address, std::uint32_t value);
    void set_start_codes(int boost, int threshold);
    void set_freeze_boost(bool frozen);
    int failure_cause();

    // State
    int state() const { return logic_->state(); }
    int boost() const { return logic_->boost(); }
    int threshold() const { return logic_->threshold(); }
    std::array<std::uint64_t, 2> word() const { return logic_->word(); }
    std::uint64_t words() const { return logic_->word_clock_edges(); }
    std::uint64_t bits() const { return received_bits_; }
    RxLogic& logic() { return *logic_; }
    const Link& link() const { return link_; }
    const LaneSettings& settings() const { return settings_; }

    // Received bit r decides transmitted bit r - cursor; sent(r) is that bit as 0 or 1
    int cursor() const { return cursor_; }
    int sent(std::uint64_t received) const;
    int decided(std::uint64_t received) const;  // the last 64 received bits only

    // Temperature and analog figures
    void set_temperature(double temp);
    double temperature() const { return temperature_; }
    double sampling_instant(double temp) const;  // phase + clock path, s
    double cursor_time(double temp) const;       // where the cursor bit's pulse is read
    NoiseBudget budget() const;
    const std::vector<int>& pattern() const { return pattern_; }
    const std::vector<double>& levels() const { return levels_; }
    const WindowFigures& figures_at(int boost, double temp);

    // The window of every pattern bit with its cursor read `offset` after the sampling instant,
    // from windows of the two nearest channel states on the model's grid
    void window_at(int boost, double temp, double offset, WindowSamples& out);

    void start_figures();
    void stop_figures();
    const RunFigures& figures() const { return run_; }
    const WindowFigures* current_figures() const { return current_; }

private:
    struct Table;
    void refresh_table();
    const WindowFigures& evaluate(int boost, double temp);
    void count_figures();
    void bus_cycle_to_edge();

    const Link& link_;
    LaneSettings settings_;
    std::unique_ptr<RxLogic> logic_;
    std::vector<int> pattern_;
    std::vector<double> levels_;
    int cursor_ = 0;
    double temperature_ = 25.0;

    std::array<std::unique_ptr<Table>, boost_codes> tables_;
    Table* table_ = nullptr;
    std::uint64_t received_bits_ = 0;
    int pattern_index_ = 0;  // of the next received bit
    std::uint64_t last_decisions_ = 0;
    std::uint8_t previous_bit_ = 0;
    std::array<std::uint64_t, 4> random_state_{};

    std::map<std::pair<std::size_t, int>, std::unique_ptr<WindowSampler>> samplers_;
    std::map<std::pair<int, long>, WindowFigures> figure_cache_;
    std::array<WindowFigures, boost_codes> last_figures_{};
    bool counting_ = false;
    const WindowFigures* current_ = nullptr;
    long current_key_ = 0;
    int current_boost_ = -1;
    RunFigures run_;
};

}  // namespace quillane
