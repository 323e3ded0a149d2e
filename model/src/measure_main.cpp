#include <cstdio>
#include <exception>
#include <string>

#include "eye.hpp"
#include "streams.hpp"
#include "text_files.hpp"

namespace {

int usage() {
    std::fprintf(stderr, "usage: quillane-measure eye FILE | compare FILE\n");
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) return usage();
    const std::string command = argv[1];
    try {
        if (command == "eye") {
            const auto file = quillane::read_eye_file(argv[2]);
            const auto eye = quillane::measure_eye(file.waveform, file.bits, file.settings);
            std::printf("eye_height = %.9g\n", eye.height);
            std::printf("eye_width_ui = %.6f\n", eye.width_ui);
            std::printf("best_delay = %.9g\n", eye.best_delay);
            std::printf("left_edge = %.9g\n", eye.left_edge);
            std::printf("right_edge = %.9g\n", eye.right_edge);
            std::printf("ones = %d\nzeros = %d\n", eye.ones, eye.zeros);
        } else if (command == "compare") {
            const auto set = quillane::read_streams_file(argv[2]);
            const auto result = quillane::compare_streams(set);
            std::printf("offset = %d\nerrors = %d\nbits_compared = %d\n", result.offset, result.errors, result.bits);
            for (std::size_t i = 0; i < result.extras.size(); ++i)
                std::printf("extra%zu_errors = %d\nextra%zu_bits = %d\nextra%zu_lag = %d\n", i, result.extras[i].errors, i,
                            result.extras[i].bits, i, result.extras[i].lag);
        } else {
            return usage();
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "quillane-measure: %s\n", error.what());
        return 1;
    }
    return 0;
}
