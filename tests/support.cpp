#include "support.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "placer.hpp"

namespace beadline {

void PrintTo(const Rect& r, std::ostream* out) {
    *out << "(" << r.x1 << ", " << r.y1 << ") to (" << r.x2 << ", " << r.y2 << ") nm";
}

}

namespace beadline_test {

namespace fs = std::filesystem;
using namespace beadline;

std::string source_path(const std::string& relative) { return std::string(BEADLINE_SOURCE_DIR) + "/" + relative; }

std::string template_path() { return source_path("tech/template.toml"); }

const Template& tech() {
    static const Template loaded = load_template(template_path());
    return loaded;
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path.string());
}

std::string template_with(const std::string& line, const std::string& replacement) {
    std::string text = read_text(template_path());
    auto at = text.find(line + "\n");
    if (at == std::string::npos || text.find(line + "\n", at + 1) != std::string::npos)
        throw std::runtime_error("line '" + line + "' is not in the template once");
    return text.replace(at, line.size(), replacement);
}

TemporaryFolder::TemporaryFolder() {
    std::string pattern = (fs::temp_directory_path() / "beadline_test_XXXXXX").string();
    if (!::mkdtemp(pattern.data()))
        throw std::runtime_error("cannot make a temporary folder");
    path_ = pattern;
}

TemporaryFolder::~TemporaryFolder() {
    std::error_code ignored;
    fs::remove_all(path_, ignored);
}

std::vector<std::string> TemporaryFolder::entries() const {
    std::vector<std::string> names;
    for (auto& entry : fs::directory_iterator(path_))
        names.push_back(entry.path().filename().string());
    return names;
}

namespace {

std::string quoted(const std::string& word) {
    std::string out = "'";
    for (char c : word) {
        if (c == '\'')
            out += "'\\''";
        else
            out += c;
    }
    return out + "'";
}

}

Outcome run_beadline(const std::vector<std::string>& arguments) {
    TemporaryFolder streams;
    std::string command = quoted(BEADLINE_BINARY);
    for (auto& a : arguments)
        command += " " + quoted(a);
    command += " >" + quoted(streams.file("out")) + " 2>" + quoted(streams.file("err"));

    Outcome run;
    int status = std::system(command.c_str());
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    run.out = read_text(streams.file("out"));
    run.err = read_text(streams.file("err"));
    return run;
}

Expected expected_refusal(const std::string& file) {
    std::string text = read_text(file);
    std::string first = text.substr(0, text.find('\n'));
    std::smatch m;
    static const std::regex pattern("^# refused at line ([0-9]+): (.+)$");
    if (!std::regex_match(first, m, pattern))
        throw std::runtime_error(file + ": first line does not state the refusal");
    return {file, std::stoi(m[1]), m[2]};
}

std::vector<std::string> cases(const std::string& folder) {
    std::vector<std::string> names;
    for (auto& entry : fs::directory_iterator(source_path("tests/cases/" + folder)))
        if (entry.path().extension() == ".slice")
            names.push_back(entry.path().stem().string());
    std::sort(names.begin(), names.end());
    return names;
}

std::string case_path(const std::string& folder, const std::string& name) {
    return source_path("tests/cases/" + folder + "/" + name + ".slice");
}

Layout cell(std::vector<Shape> shapes) {
    Layout l;
    l.cell = "case";
    l.width = 1840;
    l.height = 5440;
    l.shapes = std::move(shapes);
    return l;
}

RoutedCase route_case(const RouteCase& c, const Template& t) {
    Grid grid(t, c.sites);
    RoutedCase out;
    out.layout.cell = "route_case";
    out.layout.width = c.sites * t.site;
    out.layout.height = t.height;

    std::vector<NetTerminals> nets;
    Footprint bar = grid.contact_end_li1();
    for (auto& [name, node] : c.terminals) {
        int id = grid.net_id(name);
        if (!grid.can_place(Plane::li1, node, id, bar))
            throw std::runtime_error("terminal of " + name + " does not fit");
        grid.place(Plane::li1, node, id, bar);
        out.layout.shapes.push_back({Layer::li1, centred(t.node_x(node.x), t.track_y(node.y), bar.half_x, bar.half_y), name});

        auto net = std::find_if(nets.begin(), nets.end(), [&](const NetTerminals& n) { return n.name == name; });
        if (net == nets.end())
            net = nets.insert(nets.end(), NetTerminals{name, {}});
        net->terminals.push_back({node});
    }
    for (auto& [track, name] : c.reserved)
        grid.reserve_track(track, grid.net_id(name));

    out.result = route(grid, nets);
    if (out.result.complete)
        draw_routes(out.layout, grid, out.result.nets);
    return out;
}

}
