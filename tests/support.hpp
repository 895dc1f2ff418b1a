#pragma once

#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

#include "geometry.hpp"
#include "router.hpp"
#include "template.hpp"

namespace beadline {

// rectangles in failure messages
void PrintTo(const Rect& r, std::ostream* out);

}

namespace beadline_test {

std::string source_path(const std::string& relative);
std::string template_path();
const beadline::Template& tech();

std::string read_text(const std::filesystem::path& path);
void write_text(const std::filesystem::path& path, const std::string& text);

// the template text with one line replaced; the line must occur exactly once
std::string template_with(const std::string& line, const std::string& replacement);

class TemporaryFolder {
public:
    TemporaryFolder();
    ~TemporaryFolder();
    TemporaryFolder(const TemporaryFolder&) = delete;
    TemporaryFolder& operator=(const TemporaryFolder&) = delete;

    const std::filesystem::path& path() const { return path_; }
    std::string file(const std::string& name) const { return (path_ / name).string(); }
    std::vector<std::string> entries() const;

private:
    std::filesystem::path path_;
};

struct Outcome {
    int status = -1;
    std::string out;
    std::string err;
};

Outcome run_beadline(const std::vector<std::string>& arguments);

// a case file whose first line reads "# refused at line N: REASON"
struct Expected {
    std::string file;
    int line = 0;
    std::string reason;
};

Expected expected_refusal(const std::string& file);

// the .slice cases of one folder under tests/cases, by name without the extension
std::vector<std::string> cases(const std::string& folder);
std::string case_path(const std::string& folder, const std::string& name);

// a four-site cell holding only the given shapes
beadline::Layout cell(std::vector<beadline::Shape> shapes);

// a route drawn into a layout with its terminal bars, for the shape check
struct RouteCase {
    int sites = 0;
    std::vector<std::pair<std::string, beadline::Node>> terminals;
    std::vector<std::pair<int, std::string>> reserved;
};

struct RoutedCase {
    beadline::RouteResult result;
    beadline::Layout layout;
};

RoutedCase route_case(const RouteCase& c, const beadline::Template& tech);

}
