// LEF abstract writer
#include "write/write.h"

#include <cstdio>
#include <set>
#include <sstream>

namespace drape {

namespace {

std::string microns(int64_t nanometres) {
  char text[32];
  std::snprintf(text, sizeof text, "%.3f", double(nanometres) / 1000.0);
  return text;
}

std::string rect(const Rect &r) {
  return "RECT " + microns(r.x0) + " " + microns(r.y0) + " " + microns(r.x1) + " " + microns(r.y1) + " ;";
}

} // namespace

std::string lefText(const Drawn &drawn, const Template &tmpl) {
  std::ostringstream out;
  out << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
  out << "MACRO " << drawn.cell << "\n";
  out << "  CLASS " << drawn.lefClass << " ;\n";
  out << "  ORIGIN 0 0 ;\n";
  out << "  FOREIGN " << drawn.cell << " 0 0 ;\n";
  out << "  SIZE " << microns(drawn.width) << " BY " << microns(drawn.height) << " ;\n";
  out << "  SYMMETRY X Y ;\n";
  out << "  SITE " << tmpl.siteName << " ;\n";

  // each port holds every Metal1 and Metal2 shape of its net, since the block router reads an
  // obstruction over a pin as a short; only inner nets are obstructions
  std::set<std::string> ports(drawn.ports.begin(), drawn.ports.end());
  for (const auto &port : drawn.ports) {
    const std::string &direction = drawn.directions.at(port);
    out << "  PIN " << port << "\n";
    out << "    DIRECTION " << direction << " ;\n";
    if (port == "VDD")
      out << "    USE POWER ;\n    SHAPE ABUTMENT ;\n";
    else if (port == "VSS")
      out << "    USE GROUND ;\n    SHAPE ABUTMENT ;\n";
    else
      out << "    USE SIGNAL ;\n";
    out << "    PORT\n";
    for (Lay lay : {Lay::Metal1, Lay::Metal2}) {
      std::ostringstream rects;
      for (const auto &shape : drawn.shapes)
        if (shape.lay == lay && shape.net == port)
          rects << "        " << rect(shape.rect) << "\n";
      if (lay == Lay::Metal1 || !rects.str().empty())
        out << "      LAYER " << layName(lay) << " ;\n" << rects.str();
    }
    out << "    END\n  END " << port << "\n";
  }

  std::ostringstream obstructions;
  for (Lay lay : {Lay::Metal1, Lay::Metal2}) {
    std::ostringstream rects;
    for (const auto &shape : drawn.shapes)
      if (shape.lay == lay && !ports.count(shape.net))
        rects << "      " << rect(shape.rect) << "\n";
    if (!rects.str().empty())
      obstructions << "    LAYER " << layName(lay) << " ;\n" << rects.str();
  }
  if (!obstructions.str().empty())
    out << "  OBS\n" << obstructions.str() << "  END\n";
  out << "END " << drawn.cell << "\n\nEND LIBRARY\n";
  return out.str();
}

} // namespace drape
