#include "middle/part.h"

#include <fmt/format.h>
#include <high/top.h>
#include <vector>

namespace middle {

int part()
{
    return low::base() + 1;
}

}
