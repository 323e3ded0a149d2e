// Reading the eye and stream files written by the lane bench
#pragma once

#include <istream>
#include <string>
#include <vector>

#include "eye.hpp"
#include "streams.hpp"

namespace quillane {

struct EyeFile {
    EyeSettings settings;
    std::vector<int> bits;
    Waveform waveform;
};

// Every reader throws on a missing file, an unknown key, a missing key or a value that is not a
// finite number, so a damaged file can never yield a figure.
EyeFile read_eye(std::istream& input);
EyeFile read_eye_file(const std::string& path);
StreamSet read_streams(std::istream& input);
StreamSet read_streams_file(const std::string& path);

double parse_number(const std::string& text);
std::vector<int> parse_bits(const std::string& text);

}  // namespace quillane
