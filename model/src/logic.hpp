// The Verilated rx_logic, clocked one 250 MHz cycle at a time
#pragma once

#include <array>
#include <cstdint>
#include <memory>

#include "mapping.hpp"

namespace quillane {

enum TrainingState : int { state_reset = 0, state_detect, state_threshold, state_boost, state_check, state_locked, state_failed,
                           state_no_signal };
const char* state_name(int state);
const char* cause_name(int cause);

namespace registers {
constexpr std::uint8_t control = 0x00;
constexpr std::uint8_t status = 0x04;
constexpr std::uint8_t codes = 0x08;
constexpr std::uint8_t start = 0x0C;
constexpr std::uint8_t errored_words = 0x10;
constexpr std::uint8_t checked_words = 0x14;

constexpr std::uint32_t enable = 1u << 0;
constexpr std::uint32_t freeze_boost = 1u << 1;
constexpr std::uint32_t restart = 1u << 12;

constexpr std::uint32_t boost_at_end = 1u << 8;
}  // namespace registers

class RxLogic {
public:
    RxLogic();
    ~RxLogic();
    RxLogic(const RxLogic&) = delete;
    RxLogic& operator=(const RxLogic&) = delete;

    void set_reset(bool asserted);
    // The inputs are presented, clk250 rises and then falls, and the falling edge captures them
    void cycle(const LogicInputs& inputs);
    void set_bus(bool select, bool enable, bool write, std::uint8_t address, std::uint32_t data);

    std::uint32_t read_data() const;
    bool ready() const;
    bool slave_error() const;
    bool word_clock() const;
    std::uint64_t word_clock_edges() const { return word_edges_; }
    int boost() const;
    int threshold() const;
    int state() const;
    std::array<std::uint64_t, 2> word() const;

private:
    struct Model;
    std::unique_ptr<Model> model_;
    std::uint64_t word_edges_ = 0;
};

}  // namespace quillane
