#include <algorithm>
#include <filesystem>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include <gtest/gtest.h>

#include "check.hpp"
#include "generate.hpp"
#include "mag.hpp"
#include "region.hpp"
#include "slice.hpp"
#include "support.hpp"

namespace fs = std::filesystem;

using namespace beadline;
using namespace beadline_test;
using boost::polygon::empty;
using namespace boost::polygon::operators;

namespace {

void expect_same_bytes_twice(const std::string& slice) {
    TemporaryFolder folder;
    std::string first = folder.file("first.mag"), second = folder.file("second.mag");

    Outcome one = run_beadline({"-t", template_path(), "-o", first, slice});
    Outcome two = run_beadline({"-t", template_path(), "-o", second, slice});

    ASSERT_EQ(one.status, 0) << one.err;
    ASSERT_EQ(two.status, 0) << two.err;
    std::string a = read_text(first), b = read_text(second);
    EXPECT_FALSE(a.empty());
    EXPECT_TRUE(a == b) << slice << " gave two different .mag files";
}

void expect_clean(const std::string& slice) {
    Generated g = generate(slice, tech());
    ASSERT_TRUE(g.routing.complete);
    std::string found;
    for (auto& v : check_shapes(g.layout, tech()))
        found += v.text() + "\n";
    EXPECT_EQ(found, "");
}

std::vector<std::string> cell_slices() {
    std::vector<std::string> slices;
    for (auto& folder : fs::directory_iterator(source_path("cells")))
        for (auto& entry : fs::directory_iterator(folder.path()))
            if (entry.path().extension() == ".slice")
                slices.push_back(entry.path().string());
    std::sort(slices.begin(), slices.end());
    return slices;
}

std::vector<std::string> sizing_slices() {
    std::vector<std::string> slices;
    for (auto& entry : fs::directory_iterator(source_path("benches/sizings")))
        if (entry.path().extension() == ".slice")
            slices.push_back(entry.path().string());
    std::sort(slices.begin(), slices.end());
    return slices;
}

const Label* label_of(const Layout& layout, const std::string& net) {
    for (auto& label : layout.labels)
        if (label.net == net)
            return &label;
    return nullptr;
}

// a .mag flabel line on the layer that names the net
bool labelled(const std::string& mag, const std::string& layer, const std::string& net) {
    std::istringstream lines(mag);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind("flabel " + layer + " ", 0) == 0 && line.size() > net.size() &&
            line.compare(line.size() - net.size() - 1, std::string::npos, " " + net) == 0)
            return true;
    return false;
}

bool draws(const Layout& layout, Layer layer, const std::string& net) {
    return std::any_of(layout.shapes.begin(), layout.shapes.end(),
                       [&](const Shape& s) { return s.layer == layer && s.net == net; });
}

}

TEST(Determinism, EveryCellTwice) {
    auto slices = cell_slices();
    ASSERT_FALSE(slices.empty());
    for (auto& slice : slices) {
        SCOPED_TRACE(slice);
        expect_same_bytes_twice(slice);
    }
}

TEST(Determinism, Tap) { expect_same_bytes_twice(source_path("cells/tap/tap.slice")); }
TEST(Determinism, Gate064) { expect_same_bytes_twice(source_path("tests/cases/fits/gate_0_64.slice")); }
TEST(Determinism, Width042) { expect_same_bytes_twice(source_path("tests/cases/fits/width_0_42.slice")); }
TEST(Determinism, Nand2FourSites) { expect_same_bytes_twice(source_path("tests/cases/fits/nand2_four_sites.slice")); }
TEST(Determinism, BusNetOnTop) { expect_same_bytes_twice(case_path("fits", "bus_net_on_top")); }
TEST(Determinism, BusCrossedOnMet1) { expect_same_bytes_twice(case_path("fits", "bus_crossed_on_met1")); }
TEST(Determinism, FingersOdd) { expect_same_bytes_twice(case_path("fits", "fingers_odd")); }
TEST(Determinism, Nand3Stack) { expect_same_bytes_twice(case_path("fits", "nand3_stack")); }

TEST(Determinism, EverySizingTwice) {
    auto slices = sizing_slices();
    ASSERT_EQ(slices.size(), 6u);
    for (auto& slice : slices) {
        SCOPED_TRACE(slice);
        expect_same_bytes_twice(slice);
    }
}

TEST(GeneratedCell, EveryCellPassesShapeCheck) {
    auto slices = cell_slices();
    ASSERT_FALSE(slices.empty());
    for (auto& slice : slices) {
        SCOPED_TRACE(slice);
        expect_clean(slice);
    }
}

TEST(GeneratedCell, Nand2FourSitesPassesShapeCheck) { expect_clean(source_path("tests/cases/fits/nand2_four_sites.slice")); }
TEST(GeneratedCell, FingersOddPassesShapeCheck) { expect_clean(case_path("fits", "fingers_odd")); }
TEST(GeneratedCell, Nand3StackPassesShapeCheck) { expect_clean(case_path("fits", "nand3_stack")); }

TEST(GeneratedCell, EverySizingPassesShapeCheck) {
    auto slices = sizing_slices();
    ASSERT_EQ(slices.size(), 6u);
    for (auto& slice : slices) {
        SCOPED_TRACE(slice);
        expect_clean(slice);
    }
}

TEST(GeneratedCell, BodyPortsOnEveryCellButTheTap) {
    for (auto& slice : cell_slices()) {
        SCOPED_TRACE(slice);
        Generated g = generate(slice, tech());
        ASSERT_TRUE(g.routing.complete);
        const Label* nwell = label_of(g.layout, "VPB");
        const Label* pwell = label_of(g.layout, "VNB");
        if (!read_slice(slice).taps.empty()) {
            EXPECT_EQ(nwell, nullptr);
            EXPECT_EQ(pwell, nullptr);
            EXPECT_TRUE(draws(g.layout, Layer::nwell, "VPWR"));
            continue;
        }
        ASSERT_NE(nwell, nullptr);
        ASSERT_NE(pwell, nullptr);
        EXPECT_EQ(nwell->layer, Layer::nwell);
        EXPECT_EQ(pwell->layer, Layer::pwell);
        EXPECT_TRUE(draws(g.layout, Layer::nwell, "VPB"));
        EXPECT_TRUE(draws(g.layout, Layer::pwell, "VNB"));
    }
}

TEST(GeneratedCell, FillCellsHoldNoDeviceAndAreSpacers) {
    for (const char* name : {"fill_1", "fill_4"}) {
        SCOPED_TRACE(name);
        Generated g = generate(source_path(std::string("cells/") + name + "/" + name + ".slice"), tech());
        ASSERT_TRUE(g.routing.complete);
        EXPECT_TRUE(g.violations.empty());
        for (auto& s : g.layout.shapes)
            for (Layer device : {Layer::ndiff, Layer::pdiff, Layer::nmos, Layer::pmos, Layer::poly, Layer::li1})
                EXPECT_NE(s.layer, device) << layer_name(s.layer);
        EXPECT_EQ(g.layout.lef_class, "CORE SPACER");

        std::string mag = mag_text(g.layout);
        EXPECT_NE(mag.find("string LEFclass CORE SPACER\n"), std::string::npos);
        EXPECT_TRUE(labelled(mag, "nwell", "VPB"));
        EXPECT_TRUE(labelled(mag, "pwell", "VNB"));
    }
}

TEST(GeneratedCell, GatesTiedToTheirRailsPassShapeCheck) {
    for (auto [rail, name] : {std::pair{"VPWR", "gate_tied_vpwr"}, std::pair{"VGND", "gate_tied_vgnd"}}) {
        SCOPED_TRACE(rail);
        std::string slice = case_path("fits", name);
        expect_clean(slice);

        // the check finds each net in one piece, so the tied poly reaches its rail's strap
        Generated g = generate(slice, tech());
        EXPECT_TRUE(draws(g.layout, Layer::poly, rail));
        EXPECT_TRUE(draws(g.layout, Layer::polycont, rail));
        EXPECT_TRUE(std::any_of(g.routing.nets.begin(), g.routing.nets.end(),
                                [&](const RoutedNet& r) { return r.name == rail; }));
    }
}

namespace {

const Rect bus_bottom{1925, 0, 2215, 2720};
const Rect bus_top{1925, 3060, 2215, 5440};

bool covers(const Region& r, const Rect& rect) {
    Region missing;
    missing.insert(box(rect));
    missing -= r;
    return missing.empty();
}

Region exactly(const Rect& rect) {
    Region r;
    r.insert(box(rect));
    return r;
}

// the port that is not the bus net holds the column part only, and no wire of the bus net touches it
void expect_gate_on(const std::string& slice, const std::string& net, const Rect& own, const std::string& other,
                    const Rect& apart) {
    expect_clean(slice);
    Generated g = generate(slice, tech());
    const Layout& l = g.layout;

    EXPECT_TRUE(covers(collect(l, {Layer::li1}, &net), own));
    EXPECT_FALSE(collect(l, {Layer::polycont}, &net).empty());
    EXPECT_TRUE(collect(l, {Layer::li1}, &other) == exactly(apart));
    EXPECT_TRUE(collect(l, {Layer::met1, Layer::mcon}, &other).empty());

    Region halo = collect(l, {Layer::li1}, &net);
    halo.bloat2(1, 1, 1, 1);
    Region touch = halo & collect(l, {Layer::li1}, &other);
    EXPECT_TRUE(touch.empty());
}

}

TEST(GeneratedBus, GateJoinsTheBottomPart) {
    SCOPED_TRACE("dly_nand2_1");
    expect_gate_on(source_path("cells/dly_nand2_1/dly_nand2_1.slice"), "EN", bus_bottom, "EN_TOP", bus_top);
}

TEST(GeneratedBus, GateJoinsTheTopPartWhenTheBusNetIsTheTopPort) {
    SCOPED_TRACE("bus_net_on_top");
    expect_gate_on(case_path("fits", "bus_net_on_top"), "EN", bus_top, "EN_BOTTOM", bus_bottom);
}

namespace {

// the column stays whole on li1 and rli1, and net passes over it on met1 only
void expect_crossing(const Layout& l, const std::string& net, const std::string& bottom, const std::string& top,
                     const Rect& column) {
    Region whole = collect(l, {Layer::li1}, &bottom) + collect(l, {Layer::li1}, &top) + collect(l, {Layer::rli1});
    EXPECT_TRUE(covers(whole, column));
    Region across;
    across.insert(box(column));
    EXPECT_TRUE(empty(collect(l, {Layer::li1}, &net) & across));
    EXPECT_FALSE(empty(collect(l, {Layer::met1}, &net) & across));
}

const Rect inner_column{1925, 0, 2215, 5440};
const Rect outer_column{2385, 0, 2675, 5440};

}

TEST(GeneratedBus, PinBeyondTheColumnCrossesItOnMet1) {
    std::string slice = case_path("fits", "bus_crossed_on_met1");
    expect_clean(slice);
    Generated g = generate(slice, tech());
    expect_crossing(g.layout, "A", "EN", "EN_TOP", inner_column);
}

TEST(GeneratedBus, OuterGateCrossesTheInnerColumnOnMet1) {
    for (auto [name, inner, outer] : {std::tuple{"two_buses_en_outer", "A", "EN"}, std::tuple{"two_buses_a_outer", "EN", "A"}}) {
        SCOPED_TRACE(name);
        std::string slice = case_path("fits", name);
        expect_clean(slice);
        Generated g = generate(slice, tech());
        std::string outer_net = outer, inner_top = std::string(inner) + "_TOP", outer_top = outer_net + "_TOP";

        expect_crossing(g.layout, outer, inner, inner_top, inner_column);
        Region outer_whole = collect(g.layout, {Layer::li1}, &outer_net) + collect(g.layout, {Layer::li1}, &outer_top) +
                             collect(g.layout, {Layer::rli1});
        EXPECT_TRUE(covers(outer_whole, outer_column));

        std::vector<Rect> resistors;
        for (auto& s : g.layout.shapes)
            if (s.layer == Layer::rli1)
                resistors.push_back(s.rect);
        std::sort(resistors.begin(), resistors.end(), [](const Rect& a, const Rect& b) { return a.x1 < b.x1; });
        EXPECT_EQ(resistors, (std::vector<Rect>{{1925, 2720, 2215, 3060}, {2385, 2720, 2675, 3060}}));
    }
}

// the sampler's first drawing, every device at the least width, routed only with the retry costs
TEST(GeneratedCell, SamplerFirstDrawingRoutesWithTheRetryCostsOnly) {
    const std::string slice = source_path("tests/cases/router/sampler_first_drawing.slice");
    Generated g = generate(slice, tech());
    ASSERT_TRUE(g.routing.complete);
    EXPECT_EQ(g.routing.cost_sets, 2);

    Template first_only = tech();
    first_only.retries.clear();
    Generated open = generate(slice, first_only);
    EXPECT_FALSE(open.routing.complete);
    EXPECT_EQ(open.routing.cost_sets, 1);
}

TEST(GeneratedCell, EveryCellRoutesWithTheFirstCosts) {
    for (const std::string& slice : cell_slices()) {
        SCOPED_TRACE(slice);
        Generated g = generate(slice, tech());
        ASSERT_TRUE(g.routing.complete);
        EXPECT_LE(g.routing.cost_sets, 1);
    }
}
