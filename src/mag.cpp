#include "mag.hpp"

#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

#include <unistd.h>

#include "error.hpp"
#include "region.hpp"

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

namespace beadline {

namespace {

// magscale 1 2 on sky130A: one unit is 5 nm
constexpr Coord unit = 5;

Coord units(Coord nm) {
    if (nm % unit)
        throw Error("", 0, "coordinate " + std::to_string(nm) + " nm is off the 5 nm grid");
    return nm / unit;
}

void section(std::ostringstream& out, const char* type, const Region& r) {
    if (r.empty())
        return;
    std::vector<Box> boxes;
    r.get_rectangles(boxes);
    std::vector<Rect> sorted;
    for (auto& b : boxes)
        sorted.push_back({gtl::xl(b), gtl::yl(b), gtl::xh(b), gtl::yh(b)});
    std::sort(sorted.begin(), sorted.end());
    out << "<< " << type << " >>\n";
    for (auto& rc : sorted)
        out << "rect " << units(rc.x1) << ' ' << units(rc.y1) << ' ' << units(rc.x2) << ' ' << units(rc.y2) << '\n';
}

std::string hint(const Region& r) {
    std::vector<Box> boxes;
    r.get_rectangles(boxes);
    std::ostringstream out;
    for (auto& b : boxes)
        out << ' ' << units(gtl::xl(b)) << ' ' << units(gtl::yl(b)) << ' ' << units(gtl::xh(b)) << ' ' << units(gtl::yh(b));
    return out.str();
}

}

std::string mag_text(const Layout& l) {
    Region nmos = collect(l, {Layer::nmos}), pmos = collect(l, {Layer::pmos});
    Region channel = nmos + pmos;
    Region ndiffc = collect(l, {Layer::ndiffc}), pdiffc = collect(l, {Layer::pdiffc});
    Region ptapc = collect(l, {Layer::ptapc}), ntapc = collect(l, {Layer::ntapc});
    Region polycont = collect(l, {Layer::polycont});
    Region licon = ndiffc + pdiffc + ptapc + ntapc + polycont;
    Region mcon = collect(l, {Layer::mcon});

    std::ostringstream out;
    out << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
    section(out, "nwell", collect(l, {Layer::nwell}));
    section(out, "pwell", collect(l, {Layer::pwell}));
    section(out, "nmos", nmos - licon);
    section(out, "pmos", pmos - licon);
    section(out, "ndiff", collect(l, {Layer::ndiff}) - channel - licon);
    section(out, "pdiff", collect(l, {Layer::pdiff}) - channel - licon);
    section(out, "psubdiff", collect(l, {Layer::ptap}) - licon);
    section(out, "nsubdiff", collect(l, {Layer::ntap}) - licon);
    section(out, "ndiffc", ndiffc);
    section(out, "pdiffc", pdiffc);
    section(out, "psubdiffcont", ptapc);
    section(out, "nsubdiffcont", ntapc);
    section(out, "poly", collect(l, {Layer::poly}) - channel - licon);
    section(out, "polycont", polycont);
    section(out, "locali", collect(l, {Layer::li1}) - collect(l, {Layer::rli1}) - licon - mcon);
    section(out, "rlocali", collect(l, {Layer::rli1}));
    section(out, "viali", mcon);
    section(out, "metal1", collect(l, {Layer::met1}) - mcon);

    out << "<< labels >>\n";
    int port = 0;
    for (auto& label : l.labels) {
        ++port;
        out << "flabel " << layer_name(label.layer) << " s " << units(label.rect.x1) << ' ' << units(label.rect.y1) << ' '
            << units(label.rect.x2) << ' ' << units(label.rect.y2) << " 0 FreeSans 200 0 0 0 " << label.net << '\n';
        out << "port " << port << " nsew " << label.use << ' ' << label.direction
            << (label.abutment ? " abutment" : "") << '\n';
    }

    out << "<< properties >>\n";
    out << "string FIXED_BBOX 0 0 " << units(l.width) << ' ' << units(l.height) << '\n';
    out << "string GENERATOR beadline\n";
    out << "string LEFclass " << l.lef_class << '\n';
    out << "string LEFsite beadline16\n";
    out << "string LEFsymmetry X Y\n";
    Region nsdm = collect(l, {Layer::nsdm}), psdm = collect(l, {Layer::psdm});
    if (!nsdm.empty())
        out << "string MASKHINTS_NSDM" << hint(nsdm) << '\n';
    if (!psdm.empty())
        out << "string MASKHINTS_PSDM" << hint(psdm) << '\n';
    out << "<< end >>\n";
    return out.str();
}

void write_file_atomically(const std::string& path, const std::string& text) {
    std::string temporary = path + ".tmp" + std::to_string(::getpid());
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out)
            throw Error(path, 0, "cannot write");
        out << text;
        out.flush();
        if (!out) {
            std::remove(temporary.c_str());
            throw Error(path, 0, "write failed");
        }
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0) {
        std::remove(temporary.c_str());
        throw Error(path, 0, "cannot rename the temporary file into place");
    }
}

}
