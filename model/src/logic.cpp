#include "logic.hpp"

// Verilator's own headers trip our warning set
#pragma GCC diagnostic push
#pragma GCC diagnostic ignored "-Wunused-parameter"
#pragma GCC diagnostic ignored "-Wpedantic"
#pragma GCC diagnostic ignored "-Wsign-compare"
#include "Vrx_logic.h"
#include "verilated.h"
#pragma GCC diagnostic pop

namespace quillane {

struct RxLogic::Model {
    VerilatedContext context;
    Vrx_logic top{&context};
};

const char* state_name(int state) {
    static const char* const names[] = {"RESET", "DETECT", "THRESHOLD", "BOOST", "CHECK", "LOCKED", "FAILED", "NO_SIGNAL"};
    return state >= 0 && state < 8 ? names[state] : "UNKNOWN";
}

const char* cause_name(int cause) {
    static const char* const names[] = {"none", "threshold time-out", "boost time-out", "check tries exhausted",
                                        "threshold stuck at an end", "loss of transitions in LOCKED", "no signal",
                                        "errored words in LOCKED"};
    return cause >= 0 && cause < 8 ? names[cause] : "unknown";
}

RxLogic::RxLogic() : model_(std::make_unique<Model>()) {
    auto& top = model_->top;
    top.clk250 = 0;
    top.reset = 1;
    top.data_in = 0;
    top.error_in = 0;
    top.psel = 0;
    top.penable = 0;
    top.pwrite = 0;
    top.paddr = 0;
    top.pwdata = 0;
    top.eval();
}

RxLogic::~RxLogic() { model_->top.final(); }

void RxLogic::set_reset(bool asserted) {
    model_->top.reset = asserted ? 1 : 0;
    model_->top.eval();
}

void RxLogic::cycle(const LogicInputs& inputs) {
    auto& top = model_->top;
    top.data_in = inputs.data;
    top.error_in = inputs.error;
    const bool before = top.word_clk;
    top.clk250 = 1;
    top.eval();
    if (!before && top.word_clk) ++word_edges_;
    top.clk250 = 0;
    top.eval();
}

void RxLogic::set_bus(bool select, bool enable, bool write, std::uint8_t address, std::uint32_t data) {
    auto& top = model_->top;
    top.psel = select;
    top.penable = enable;
    top.pwrite = write;
    top.paddr = address;
    top.pwdata = data;
    top.eval();
}

std::uint32_t RxLogic::read_data() const { return model_->top.prdata; }
bool RxLogic::ready() const { return model_->top.pready; }
bool RxLogic::slave_error() const { return model_->top.pslverr; }
bool RxLogic::word_clock() const { return model_->top.word_clk; }
int RxLogic::boost() const { return model_->top.boost; }
int RxLogic::threshold() const { return model_->top.threshold; }
int RxLogic::state() const { return model_->top.state; }

std::array<std::uint64_t, 2> RxLogic::word() const {
    const auto& word = model_->top.word;
    return {static_cast<std::uint64_t>(word[0]) | static_cast<std::uint64_t>(word[1]) << 32,
            static_cast<std::uint64_t>(word[2]) | static_cast<std::uint64_t>(word[3]) << 32};
}

}  // namespace quillane
