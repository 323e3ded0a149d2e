#include "mapping.hpp"

namespace quillane {

LogicInputs map_cycle(const std::array<std::uint8_t, cycle_bits + 1>& bits, const std::array<std::uint8_t, 4>& errors) {
    LogicInputs inputs;
    for (int j = 0; j < 4; ++j) {
        for (int s = 0; s < 15; ++s)
            inputs.data |= static_cast<std::uint64_t>(bits[1 + 16 * j + s] & 1u) << (4 * s + j);
        inputs.data |= static_cast<std::uint64_t>(bits[16 * j] & 1u) << (60 + j);
        inputs.error |= static_cast<std::uint8_t>((errors[j] & 1u) << j);
    }
    return inputs;
}

}  // namespace quillane
