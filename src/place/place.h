// Transistor placement
#pragma once

#include "cell.h"

namespace drape {

// Fold devices into fingers and place them in their rows
void placeCell(CellContext &cell);

} // namespace drape
